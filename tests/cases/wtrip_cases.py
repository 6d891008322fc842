"""Writes the synthetic bitline ramps used by tests/test_wtrip.py (run from this folder)."""

import numpy as np

SUPPLY = 1.8
TIME = np.arange(0, 210.001, 0.5) * 1e-9
DRIVE = np.interp(TIME, [0, 5e-9, 205e-9, 210e-9], [SUPPLY, SUPPLY, 0, 0])
BITLINE = 0.98 * DRIVE  # drop across the source resistor


def write_ramp(name, q, qb, rows=slice(None)):
    columns = [DRIVE, BITLINE, q, qb, np.full_like(TIME, SUPPLY)]
    table = np.column_stack([part for column in columns for part in (TIME, column)])[rows]
    np.savetxt(name, table, fmt="%.10e")


def flip(time):
    """Q falling through QB at the given time, with a 1 ns edge."""
    swing = np.tanh((time - TIME) / 1e-9)
    return SUPPLY / 2 * (1 + swing), SUPPLY / 2 * (1 - swing)


# drive at 0.5 V, so V(BL) = 490 mV at the crossing
known = 5e-9 + (SUPPLY - 0.5) / SUPPLY * 200e-9
write_ramp("wtrip_known.txt", *flip(known))

# crossing between the first two points
q, qb = flip(0.25e-9)
write_ramp("wtrip_first_point.txt", q, qb)

# never flips
write_ramp("wtrip_no_crossing.txt", np.full_like(TIME, SUPPLY), np.zeros_like(TIME))

# ramp cut at 100 ns, before the crossing
write_ramp("wtrip_truncated.txt", *flip(known), rows=slice(0, 201))

# read upset in the hold phase
write_ramp("wtrip_start_lost.txt", *flip(3e-9))

# flips and flips back
q = flip(known)[0] + SUPPLY - flip(known + 20e-9)[0]
write_ramp("wtrip_twice.txt", q, SUPPLY - q)

# flips only after the ramp has ended
write_ramp("wtrip_after_ramp.txt", *flip(207.2e-9))

with open("wtrip_garbled.txt", "w") as garbled:
    garbled.write("0 1.8 0 1.8 0 1.8 0 0 0 1.8\n5e-10 1.8 5e-10 nan\n")
