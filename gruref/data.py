"""Reading and checking of ngspice wrdata traces."""

import math
from pathlib import Path

import numpy as np

MIN_ROWS = 3


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_wrdata(path, columns, minimum_rows=MIN_ROWS):
    """Return the first `columns` columns of a wrdata file as float arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    width = None
    first = True
    for line_number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_number(token) for token in tokens]

        # optional header of vector names
        if first and all(value is None for value in values):
            width = len(values)
            first = False
            continue
        first = False

        where = f"{path}:{line_number}"
        if None in values:
            raise ValueError(f"{where}: non-numeric entry in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{where}: NaN or infinite value")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{where}: {len(values)} columns where {width} were expected")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data rows")
    if len(rows) < minimum_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {minimum_rows} are needed")
    if width < columns:
        raise ValueError(f"{path}: {width} columns, at least {columns} are needed")

    data = np.array(rows)
    return [data[:, index] for index in range(columns)]


def as_trace(scale, *columns, minimum=2, scale_name="scale"):
    """Check that a scale and its columns form a usable trace and return them as arrays."""
    arrays = [np.asarray(values, dtype=float) for values in (scale, *columns)]
    if any(array.ndim != 1 for array in arrays):
        raise ValueError("traces must be one-dimensional")
    if len({array.size for array in arrays}) != 1:
        raise ValueError("traces differ in length")
    if arrays[0].size < minimum:
        raise ValueError(f"{arrays[0].size} points, at least {minimum} are needed")
    if not all(np.isfinite(array).all() for array in arrays):
        raise ValueError("trace contains NaN or infinite values")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError(f"{scale_name} is not strictly increasing")
    return arrays
