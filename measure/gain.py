"""Stage gain from two DC points."""

import math


def stage_gain(input_low, output_low, input_high, output_high):
    """Return the gain between two DC points of a stage."""
    values = (input_low, output_low, input_high, output_high)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"points {values!r} are not all finite numbers")
    if input_high == input_low:
        raise ValueError("the two inputs are equal, so no gain can be taken")
    return (output_high - output_low) / (input_high - input_low)


def gain_error_pct(input_low, output_low, input_high, output_high, ideal=2.0):
    """Return the gain error against the ideal gain, in percent (negative when low)."""
    return (stage_gain(input_low, output_low, input_high, output_high) / ideal - 1.0) * 100.0
