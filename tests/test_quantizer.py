import math

import pytest

from measure.quantizer import code_errors, ideal_code, worst_code_error

LSB = 1.0 / 256


def test_ideal_code_known_points():
    # mid-scale, quarter scales and the clamped ends
    assert ideal_code(0.0) == 128
    assert ideal_code(0.25) == 192
    assert ideal_code(-0.25) == 64
    assert ideal_code(0.5) == 255
    assert ideal_code(-0.5) == 0
    assert ideal_code(0.7) == 255
    assert ideal_code(-0.7) == 0


def test_ideal_code_edges_of_one_lsb():
    assert ideal_code(LSB * 1.001) == 129
    assert ideal_code(LSB * 0.999) == 128
    assert ideal_code(-1e-9) == 127


def test_code_errors_signed():
    inputs = [0.0, 0.25, -0.25]
    assert code_errors([130, 191, 64], inputs) == [2, -1, 0]


@pytest.mark.parametrize("codes, worst", [
    ([130, 127], 2),     # +2 then -1
    ([127, 130], 2),     # -1 then +2
    ([125, 130], 3),     # -3 then +2
    ([130, 125], 3),     # +2 then -3
])
def test_worst_code_error_both_orders(codes, worst):
    assert worst_code_error(codes, [0.0, 0.0]) == worst


@pytest.mark.parametrize("codes, inputs", [
    ([], []),
    ([128], [0.0, 0.1]),
    ([256], [0.0]),
    ([-1], [0.0]),
    ([128.5], [0.0]),
    (["128"], [0.0]),
    ([128], [math.nan]),
])
def test_garbled_input_fails(codes, inputs):
    with pytest.raises(ValueError):
        worst_code_error(codes, inputs)
