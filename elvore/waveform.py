"""Reading ngspice wrdata tables."""

import numpy as np


def read_table(path, columns):
    """A wrdata file written with wr_singlescale: time, then the named columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: cannot read the waveform table ({error})")
    if table.shape[1] != columns + 1 or table.shape[0] < 2:
        raise SystemExit(f"{path}: expected time and {columns} columns, found shape {table.shape}")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SystemExit(f"{path}: time is not monotonic")
    return table


def sample(table, column, times):
    """Values of one column at the given times; times past the end of the run fail."""
    time = table[:, 0]
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise SystemExit(f"sample at {times.max():.3e} s lies outside the run (ends at {time[-1]:.3e} s)")
    return np.interp(times, time, table[:, column])
