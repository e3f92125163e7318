import math

import numpy
import pytest

from measure.quantizer import ideal_code
from measure.spectrum import coherent_bin, sndr_db

COUNT = 4096


def tone(cycles, amplitude=1.0, count=COUNT):
    n = numpy.arange(count)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / count)


def test_two_tones_give_their_power_ratio():
    record = tone(401) + tone(997, 0.1)
    assert sndr_db(record) == pytest.approx(20.0, abs=1e-6)


def test_factor_of_two_in_amplitude_is_six_db():
    record = tone(401) + tone(997, 0.05)
    assert sndr_db(record) == pytest.approx(26.0206, abs=1e-3)


def test_signal_bin_is_honoured():
    record = tone(401) + tone(997, 0.1)
    assert sndr_db(record, signal_bin=997) == pytest.approx(-20.0, abs=1e-6)


def test_ideal_eight_bit_quantizer():
    # -1 dBFS sine: 6.02 N + 1.76 dB less 1 dB, within the scatter of one record
    volts = tone(401, 0.5 * 10 ** (-1 / 20))
    codes = [ideal_code(v) for v in volts]
    assert sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.6)


def test_coherent_bin():
    assert coherent_bin(4.9e6 * 1001 / 1001, 10e6, 1000) == 490
    with pytest.raises(ValueError):
        coherent_bin(4.9e6 + 1.0, 10e6, 1000)


@pytest.mark.parametrize("record", [
    [],
    [1.0, 2.0],
    [0.0] * 5 + [math.nan] * 5,
    numpy.zeros((8, 2)),
    numpy.zeros(64),
])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        sndr_db(record)
