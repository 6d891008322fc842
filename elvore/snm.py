"""Static noise margin of a bitcell from its two half-cell transfer curves."""

import os
import sys
from pathlib import Path

import numpy as np

from elvore.waveform import WrdataError, read_wrdata

QB_OF_Q = "snm_qb_of_q.txt"
Q_OF_QB = "snm_q_of_qb.txt"
TOUCHING = 1e-3


class CurveError(WrdataError):
    pass


def read_curve(path):
    """Swept input, output and supply from a wrdata file of two vectors (input, output, input, supply)."""
    try:
        swept, values = read_wrdata(path, 2, min_rows=20)
    except WrdataError as error:
        raise CurveError(str(error)) from None
    output, supply = values.T
    top = supply.max()
    if top <= 0 or np.ptp(supply) > 1e-3 * top:
        raise CurveError(f"{path}: the supply is not constant and positive")
    if np.any(np.diff(swept) <= 0):
        raise CurveError(f"{path}: the sweep does not rise at every point")
    if abs(swept[0]) > 1e-3 * top or abs(swept[-1] - top) > 1e-3 * top:
        raise CurveError(f"{path}: the sweep runs from {swept[0]:.4g} to {swept[-1]:.4g} V, not from 0 to the supply {top:.4g} V")
    if output.min() < -0.1 * top or output.max() > 1.1 * top:
        raise CurveError(f"{path}: an output outside the supply range")
    return swept, output, top


def lobe_squares(forward, backward, points=20001):
    """Sides of the largest squares in the two lobes, (Q low lobe, Q high lobe), in volts.

    forward is (q, qb) with q swept, backward is (qb, q) with qb swept. Both are placed in
    the plane (Q, QB) and turned by 45 degrees: along a line of unit slope, u = Q - QB is
    fixed and v = Q + QB moves by twice the side of a square whose diagonal lies on it. A
    lobe that has vanished gives a side of 0.
    """
    q, qb = forward
    qb_swept, q_out = backward
    u_forward, v_forward = q - qb, q + qb
    u_backward, v_backward = (q_out - qb_swept)[::-1], (q_out + qb_swept)[::-1]
    if np.any(np.diff(u_forward) <= 0) or np.any(np.diff(u_backward) <= 0):
        raise CurveError("a transfer curve is not falling, so the butterfly cannot be read")

    low, high = max(u_forward[0], u_backward[0]), min(u_forward[-1], u_backward[-1])
    if high <= low:
        raise CurveError("the two curves do not overlap")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u_forward, v_forward) - np.interp(u, u_backward, v_backward)

    # Q-low lobe where gap > 0, Q-high lobe where gap < 0
    # Gaps under a millivolt count as touching, because near the middle both half-curves
    # can run along the same line of slope -1 and solver noise would add crossings.
    sign = np.where(np.abs(gap) < TOUCHING, 0.0, np.sign(gap))
    nonzero = np.flatnonzero(sign)
    sign, gap = sign[nonzero], gap[nonzero]
    falls = np.flatnonzero((sign[:-1] > 0) & (sign[1:] < 0))
    if len(falls) == 0:
        return 0.0, 0.0

    # Near the middle the curves can cross three times where both run along slope -1.
    # The small eyes between those crossings are no lobes: the lobes lie outside them.
    first, last = falls[0], falls[-1]
    start = first
    while start > 0 and sign[start - 1] > 0:
        start -= 1
    end = last + 1
    while end < len(sign) - 1 and sign[end + 1] < 0:
        end += 1
    return gap[start:first + 1].max() / 2, -gap[last + 1:end + 1].min() / 2


def noise_margin(forward_path, backward_path):
    """The smaller lobe's square side in volts, from the two wrdata files."""
    q, qb, top = read_curve(forward_path)
    qb_swept, q_out, top_backward = read_curve(backward_path)
    if abs(top - top_backward) > 1e-3 * top:
        raise CurveError("the two sweeps were run at different supplies")
    return min(lobe_squares((q, qb), (qb_swept, q_out)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        margin = noise_margin(Path(folder, QB_OF_Q), Path(folder, Q_OF_QB))
    except CurveError as error:
        sys.exit(f"read SNM: {error}")
    if margin == 0:
        print("the butterfly has lost a lobe, so the cell is monostable")
    print(f"read_snm_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    main()
