"""Reading ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, vectors, singlescale=False, min_rows=1):
    """The x column and the y columns (one per vector) of a wrdata file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot be read ({error})") from None

    # parse every row
    width = vectors + 1 if singlescale else 2 * vectors
    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}, line {number}: does not parse as numbers ({line.strip()[:60]!r})") from None
        if len(values) != width:
            raise WrdataError(f"{path}, line {number}: {len(values)} columns, expected {width} for {vectors} vectors")
        if not all(map(math.isfinite, values)):
            raise WrdataError(f"{path}, line {number}: values that are not finite numbers")
        rows.append(values)
        numbers.append(number)
    if not rows:
        raise WrdataError(f"{path}: empty file")
    if len(rows) < min_rows:
        raise WrdataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)

    if singlescale:
        return table[:, 0], table[:, 1:]

    # every vector must carry the same x
    x = table[:, 0]
    for vector in range(1, vectors):
        differs = np.flatnonzero(table[:, 2 * vector] != x)
        if differs.size:
            raise WrdataError(f"{path}, line {numbers[differs[0]]}: the x column of vector {vector + 1} differs from that of vector 1")
    return x, table[:, 1::2]


def read_table(path, columns):
    """A wrdata file written with wr_singlescale: time, then the named columns."""
    try:
        time, values = read_wrdata(path, columns, singlescale=True, min_rows=2)
    except WrdataError as error:
        raise SystemExit(f"cannot read the waveform table: {error}") from None
    if np.any(np.diff(time) < 0):
        raise SystemExit(f"{path}: time is not monotonic")
    return np.column_stack([time, values])


def sample(table, column, times):
    """Values of one column at the given times; times past the end of the run fail."""
    time = table[:, 0]
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise SystemExit(f"sample at {times.max():.3e} s lies outside the run (ends at {time[-1]:.3e} s)")
    return np.interp(times, time, table[:, column])
