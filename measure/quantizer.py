"""Ideal quantizer and code error."""

import math

FULL_SCALE_V = 1.0
BITS = 8


def ideal_code(vin, full_scale=FULL_SCALE_V, bits=BITS):
    """Return the ideal offset-binary code of a differential input in volts."""
    if not isinstance(vin, (int, float)) or not math.isfinite(vin):
        raise ValueError(f"input {vin!r} is not a finite number")
    top = (1 << bits) - 1
    code = math.floor((vin / full_scale + 0.5) * (1 << bits))
    return min(max(code, 0), top)


def code_errors(codes, inputs, full_scale=FULL_SCALE_V, bits=BITS):
    """Return each code minus the ideal code of its input, in LSB."""
    codes = list(codes)
    inputs = list(inputs)
    if not codes:
        raise ValueError("no codes to compare")
    if len(codes) != len(inputs):
        raise ValueError(f"{len(codes)} codes against {len(inputs)} inputs")
    top = (1 << bits) - 1
    errors = []
    for code, vin in zip(codes, inputs):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
            raise ValueError(f"code {code!r} is not an integer from 0 to {top}")
        errors.append(code - ideal_code(vin, full_scale, bits))
    return errors


def worst_code_error(codes, inputs, full_scale=FULL_SCALE_V, bits=BITS):
    """Return the largest absolute code error, in LSB."""
    return max(abs(e) for e in code_errors(codes, inputs, full_scale, bits))
