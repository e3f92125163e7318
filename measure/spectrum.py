"""Spectrum and SNDR of a coherently sampled record."""

import math

import numpy


def sndr_db(samples, signal_bin=None):
    """Return the SNDR in dB of a record that holds a whole number of input periods.

    The signal is the largest bin other than DC (or signal_bin, when given);
    everything else except DC counts as noise and distortion.
    """
    data = numpy.asarray(samples, dtype=float)
    if data.ndim != 1 or data.size < 8:
        raise ValueError("a record needs at least 8 samples")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError("the record holds a sample that is not a finite number")
    power = numpy.abs(numpy.fft.rfft(data - data.mean())) ** 2
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(numpy.argmax(power))
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside the spectrum")
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0:
        raise ValueError("the record has no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def coherent_bin(frequency, sample_rate, count):
    """Return the FFT bin of a tone, which must fall on a whole bin."""
    cycles = frequency * count / sample_rate
    nearest = round(cycles)
    if abs(cycles - nearest) > 1e-6 or nearest <= 0:
        raise ValueError(f"{frequency} Hz is not coherent with {count} samples at {sample_rate} Hz")
    return int(nearest)
