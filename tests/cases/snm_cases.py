"""Writes the synthetic butterflies used by tests/test_snm.py (run from this folder)."""

import numpy as np


def write_curve(name, swept, output, supply):
    table = np.column_stack([swept, output, swept, np.full_like(swept, supply)])
    np.savetxt(name, table, fmt="%.10e")


def linear(swept, supply, gain):
    middle = supply / 2
    return np.clip(middle - gain * (swept - middle), 0, supply)


def step(swept, supply, threshold):
    return np.where(swept < threshold, supply, np.where(swept > threshold, 0.0, supply / 2))


# symmetric linear inverters: side (G - 1) / (2 G) of the supply
for gain, supply in ((2, 1.0), (4, 1.8)):
    swept = np.linspace(0, supply, 201)
    for direction in ("forward", "backward"):
        write_curve(f"snm_gain{gain}_{direction}.txt", swept, linear(swept, supply, gain), supply)

# ideal inverters switching at a and b: lobes of min(a, 1 - b) and min(1 - a, b)
swept = np.linspace(0, 1.8, 1801)
for name, forward, backward in (("snm_step46", 0.72, 0.9), ("snm_step64", 1.08, 0.9)):
    write_curve(f"{name}_forward.txt", swept, step(swept, 1.8, forward), 1.8)
    write_curve(f"{name}_backward.txt", swept, step(swept, 1.8, backward), 1.8)

# gain below one: a single crossing, no lobe
swept = np.linspace(0, 1.8, 201)
write_curve("snm_monostable_forward.txt", swept, 1.2 - 0.3 * swept, 1.8)
write_curve("snm_monostable_backward.txt", swept, 1.2 - 0.3 * swept, 1.8)

# sweep stopped at 1.2 V of 1.8 V
swept = np.linspace(0, 1.8, 201)[:134]
write_curve("snm_truncated_forward.txt", swept, linear(swept, 1.8, 4), 1.8)

with open("snm_garbled.txt", "w") as garbled:
    garbled.write("0.0 1.8 0.0 1.8\n0.009 1.8 0.009\nError: timestep too small\n")
