"""Writes the offset post's test logs: the testbench's records from a linear bitline model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from elvore.offset import STEPS, WINDOW  # noqa: E402  (the bench's searches)

HERE = Path(__file__).parent
SUPPLY = 1.8
VOLTS_PER_FF = 0.07

# Per amplifier: code sign, magnitude, and thresholds in mV (code zero, held, other supply)
# together with the trim step. Amplifier 5 has the worst trimmed offset (at the other supply
# end) and amplifier 2 the code nearest full scale.
AMPLIFIERS = [
    (1, 4, -16.0, 1.2, -1.5, 4.0),
    (0, 3, 12.5, -0.8, 1.1, 4.1),
    (1, 13, -52.0, 1.9, 2.2, 4.0),
    (0, 0, 1.0, 0.9, 1.3, 3.9),
    (1, 7, -28.0, -1.4, -0.6, 4.2),
    (0, 6, 24.0, 1.6, -3.4, 4.0),
    (1, 1, -4.5, -0.3, 0.2, 3.8),
    (0, 9, 36.0, 2.1, 1.7, 4.1),
]

SPANS = {search: (WINDOW[search], STEPS[search]) for search in range(5)}


def position(code, sign):
    """Trim in steps with the half leg on, which sits on the sign's side."""
    return code + (0.5 if sign else -0.5)


def records(search, amplifier, code, sign, offset_mv, supply, flips=True):
    half, steps = SPANS[search]
    low, high = -half, half
    lines = []
    for step in range(steps):
        middle = 0.5 * (low + high)
        differential = middle * VOLTS_PER_FF
        one = differential > offset_mv * 1e-3 if flips else True
        output = supply if one else 2e-9
        lines.append(f"offset_record {search} {amplifier} {code} {sign} {step} {differential:.6e} {output:.6e} {supply}")
        if one:
            high = middle
        else:
            low = middle
    return lines


def log(amplifiers, ready=SUPPLY, never_flips=None, garble=False):
    lines = ["Circuit: elvore offset testbench", f"offset_ready {ready:.6e} {SUPPLY}"]
    for amplifier, (sign, magnitude, *_rest) in enumerate(amplifiers):
        lines.append(f"offset_code {amplifier} {sign} {magnitude}")
    lines.append("offset_trim_check 2.1e-08")
    for search in range(5):
        for amplifier, (sign, magnitude, raw, held, other, step) in enumerate(amplifiers):
            code = magnitude if sign else -magnitude
            if search == 0:
                entry = (code, sign, held, SUPPLY)
            elif search == 1:
                entry = (0, 0, raw, SUPPLY)
            elif search in (2, 3):
                other_code = code - 1 if search == 2 else code + 1
                other_sign = 1 if other_code > 0 else (sign if other_code == 0 else 0)
                shift = position(other_code, other_sign) - position(code, sign)
                entry = (other_code, other_sign, held + shift * step, SUPPLY)
            else:
                entry = (code, sign, other, 1.98)
            flips = never_flips != (search, amplifier)
            lines += records(search, amplifier, *entry, flips=flips)
    lines.append("offset_done")
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    return "\n".join(lines) + "\n"


def main():
    (HERE / "offset_run.log").write_text(log(AMPLIFIERS))
    (HERE / "offset_run_reversed.log").write_text(log(AMPLIFIERS[::-1]))
    (HERE / "offset_never_flips.log").write_text(log(AMPLIFIERS, never_flips=(0, 3)))
    (HERE / "offset_garbled.log").write_text(log(AMPLIFIERS, garble=True))
    (HERE / "offset_not_ready.log").write_text(log(AMPLIFIERS, ready=0.2))


if __name__ == "__main__":
    main()
