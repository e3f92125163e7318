"""Reading of ngspice data files."""

import math


def read_columns(path, count):
    """Read a whitespace table of exactly count numeric columns, such as ngspice's wrdata writes."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise ValueError(f"{path}:{number}: {len(fields)} columns where {count} were expected")
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: a field is not a number") from None
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows
