"""Post of the macro bench: bit errors over every read of the sequence."""

import os
import pathlib
import sys

from elvore import stimulus
from elvore.waveform import read_table, sample


def bit_errors(table, vdd, sequence):
    reads = sequence.reads()
    total = len(reads) * stimulus.BITS
    first_user_ns = stimulus.rise_ns(stimulus.CALIBRATION_CYCLES)

    # READY must be high before the first user cycle, or no read counts
    ready = sample(table, stimulus.BITS + 1, [first_user_ns * 1e-9])[0]
    if ready < 0.5 * vdd:
        return total, total, False

    times = [(stimulus.rise_ns(index) + stimulus.SAMPLE_NS) * 1e-9 for index, _ in reads]
    errors = 0
    for bit in range(stimulus.BITS):
        levels = sample(table, bit + 1, times) > 0.5 * vdd
        expected = [bool((cycle.data >> bit) & 1) for _, cycle in reads]
        errors += int((levels != expected).sum())
    return errors, total, True


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "macro.txt", stimulus.BITS + 1)
    errors, total, ready = bit_errors(table, vdd, stimulus.macro_sequence())
    print(f"bits_read = {total}")
    print(f"ready_before_first_cycle = {int(ready)}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
