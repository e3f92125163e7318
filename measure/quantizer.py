"""Ideal quantizer and code error."""

import math

FULL_SCALE_V = 1.0
BITS = 8


def analog_code(vin, full_scale=FULL_SCALE_V, bits=BITS):
    """Return a differential input in volts on the code scale, before rounding down."""
    return (vin / full_scale + 0.5) * (1 << bits)


def ideal_code(vin, full_scale=FULL_SCALE_V, bits=BITS):
    """Return the ideal offset-binary code of a differential input in volts."""
    if not isinstance(vin, (int, float)) or not math.isfinite(vin):
        raise ValueError(f"input {vin!r} is not a finite number")
    top = (1 << bits) - 1
    code = math.floor(analog_code(vin, full_scale, bits))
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


def fit_delay(codes, edges, signal, low, high, step, full_scale=FULL_SCALE_V, bits=BITS):
    """Return the one constant delay after each edge at which the codes best match the signal.

    signal(t) gives the differential input in volts. The delay d minimizes
    sum((code + 0.5 - 2**bits * (signal(edge + d) / full_scale + 0.5))**2) on a grid
    from low to high; gain and offset are not fitted. Codes at either end of the
    range are left out, since a clipped code says nothing of the instant.
    """
    codes = list(codes)
    edges = list(edges)
    if len(codes) != len(edges):
        raise ValueError(f"{len(codes)} codes against {len(edges)} edges")
    if not step > 0 or not high > low:
        raise ValueError(f"no grid from {low} to {high} in steps of {step}")
    top = (1 << bits) - 1
    pairs = [(c, e) for c, e in zip(codes, edges) if 0 < c < top]
    if len(pairs) < 2:
        raise ValueError("fewer than two unclipped codes to fit a delay to")
    best = None
    count = int(round((high - low) / step))
    for k in range(count + 1):
        delay = low + k * step
        cost = sum((c + 0.5 - analog_code(signal(e + delay), full_scale, bits)) ** 2 for c, e in pairs)
        if best is None or cost < best[0]:
            best = (cost, delay)
    if best[1] <= low + step / 2 or best[1] >= high - step / 2:
        raise ValueError(f"the best delay {best[1]} lies at an end of the grid from {low} to {high}")
    return best[1]
