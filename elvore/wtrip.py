"""Write trip of a bitcell from a bitline ramp that starts with Q high."""

import os
import sys
from pathlib import Path

import numpy as np

from elvore.waveform import WrdataError, read_wrdata

RAMP = "wtrip_ramp.txt"


class RampError(WrdataError):
    pass


def read_ramp(path):
    """Time, bitline drive, V(BL), V(Q), V(QB) and the supply from a wrdata file of five vectors."""
    try:
        time, values = read_wrdata(path, 5, min_rows=20)
    except WrdataError as error:
        raise RampError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise RampError(f"{path}: the time does not rise at every point")
    drive, bitline, q, qb, supply = values.T
    top = supply.max()
    if top <= 0 or np.ptp(supply) > 1e-3 * top:
        raise RampError(f"{path}: the supply is not constant and positive")
    return time, drive, bitline, q, qb, top


def write_trip(time, drive, bitline, q, qb, top):
    """V(BL) in volts at the one point where Q falls through QB while the bitline is ramped down."""
    if abs(drive[0] - top) > 1e-3 * top:
        raise RampError(f"the ramp starts at {drive[0]:.4g} V, not at the supply {top:.4g} V")
    if drive[-1] > 0.01 * top:
        raise RampError(f"the ramp stops at {drive[-1]:.4g} V, short of 0 V")
    falling = np.flatnonzero(drive < top - 1e-3 * top)
    start, end = falling[0] - 1, np.flatnonzero(drive <= 0.01 * top)[0]

    difference = q - qb
    if np.any(difference[:start + 1] < 0.5 * top):
        raise RampError("the start state (Q high) does not hold before the ramp")
    crossings = np.flatnonzero((difference[:-1] > 0) != (difference[1:] > 0))
    if len(crossings) != 1:
        raise RampError(f"Q and QB cross {len(crossings)} times, not exactly once")
    index = crossings[0]
    if not start <= index < end:
        raise RampError("Q and QB cross outside the ramp")

    share = difference[index] / (difference[index] - difference[index + 1])
    return bitline[index] + share * (bitline[index + 1] - bitline[index])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        trip = write_trip(*read_ramp(Path(folder, RAMP)))
    except RampError as error:
        sys.exit(f"write trip: {error}")
    print(f"write_trip_mv = {trip * 1e3:.2f}")


if __name__ == "__main__":
    main()
