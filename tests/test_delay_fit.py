"""Delay fit."""

import math

import pytest

from measure.quantizer import fit_delay, ideal_code

HZ = 1.0e6
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
DELAYS = [-1.17e-9, -0.39e-9, 0.0, 0.8e-9, 3.3e-9]


def sine(t, hz=HZ):
    return AMPLITUDE * math.sin(2 * math.pi * hz * t)


def record(delay, hz=HZ, count=64, period=100e-9, start=3e-9):
    """Return ideal codes of a sine taken a known delay after each edge, with the edges."""
    edges = [start + k * period for k in range(count)]
    return [ideal_code(sine(e + delay, hz)) for e in edges], edges


@pytest.mark.parametrize("delay", DELAYS)
def test_known_delay_found_on_the_signoff_record(delay):
    # The 1 MHz sine at 10 MS/s repeats every ten samples, so the codes hold only ten
    # phases; their quantization leaves the fit up to 0.35 ns from the true delay.
    codes, edges = record(delay)
    found = fit_delay(codes, edges, sine, -5e-9, 5e-9, 0.01e-9)
    assert abs(found - delay) < 0.4e-9


@pytest.mark.parametrize("delay", DELAYS)
def test_known_delay_found_near_nyquist(delay):
    # A 4.84 MHz sine steps through many phases, so the fit comes within 0.05 ns
    codes, edges = record(delay, hz=4.84e6)
    found = fit_delay(codes, edges, lambda t: sine(t, 4.84e6), -5e-9, 5e-9, 0.01e-9)
    assert abs(found - delay) < 0.05e-9


def test_gain_error_not_taken_for_delay():
    # A 1% gain error is symmetric about zero input, so it moves no delay
    edges = [3e-9 + k * 100e-9 for k in range(64)]
    codes = [ideal_code(1.01 * sine(e - 0.5e-9, 4.84e6)) for e in edges]
    found = fit_delay(codes, edges, lambda t: sine(t, 4.84e6), -5e-9, 5e-9, 0.01e-9)
    assert abs(found + 0.5e-9) < 0.05e-9


def test_delay_outside_grid_fails():
    codes, edges = record(8e-9)
    with pytest.raises(ValueError):
        fit_delay(codes, edges, sine, -5e-9, 5e-9, 0.01e-9)


@pytest.mark.parametrize("codes, edges", [
    ([128], [0.0, 1e-7]),
    ([0, 255, 0], [0.0, 1e-7, 2e-7]),
])
def test_garbled_record_fails(codes, edges):
    with pytest.raises(ValueError):
        fit_delay(codes, edges, sine, -5e-9, 5e-9, 0.01e-9)
