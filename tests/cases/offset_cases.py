"""Writes the offset post's test logs: the testbench's records from a linear bitline model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from elvore.offset import (  # noqa: E402  (the bench's searches)
    FAR_SPAN, HELD, NEAR_HELD, NEAR_SPAN, OTHER_SUPPLY, PHASES, STEPS, WINDOW, ZERO, span_code,
    trim_position as position,
)

HERE = Path(__file__).parent
SUPPLY = 1.8
FAR_SUPPLY = 1.98
NEAR_SUPPLY = 1.62
VOLTS_PER_FF = 0.034
PERIOD = 100e-9

# Per amplifier: code sign and magnitude, thresholds in mV at code zero, at the held code, and
# at the held code at 1.98 and at 1.62 V, and the trim step in mV at 1.8, 1.62 and
# 1.98 V. Amplifier 5 has the worst trimmed offset (at the other supply end), amplifier 2
# the code nearest full scale, and amplifier 6 the largest step drift (+6.0%).
AMPLIFIERS = [
    (1, 4, -16.0, 1.2, -1.5, 0.9, 4.0, 3.9, 4.05),
    (0, 3, 12.5, -0.8, 1.1, -1.0, 4.1, 4.0, 4.2),
    (1, 13, -52.0, 1.9, 2.2, 1.5, 4.0, 3.95, 4.1),
    (0, 0, 1.0, 0.9, 1.3, 0.4, 3.9, 3.8, 3.95),
    (1, 7, -28.0, -1.4, -0.6, -2.0, 4.2, 4.1, 4.3),
    (0, 6, 24.0, 1.6, -3.4, 2.9, 4.0, 4.0, 4.1),
    (1, 1, -4.5, -0.3, 0.2, -0.7, 3.8, 3.5, 3.71),
    (0, 9, 36.0, 2.1, 1.7, 2.4, 4.1, 4.0, 3.9),
]


def truth(search, amplifier):
    """Code, sign, supply and threshold in mV of one search of one amplifier."""
    sign, magnitude, raw, held, other, near, step, step_low, step_high = amplifier
    code = magnitude if sign else -magnitude
    here = position(code, sign)
    if search == ZERO:
        return 0, 0, SUPPLY, raw
    if search == HELD:
        return code, sign, SUPPLY, held
    if search == OTHER_SUPPLY:
        return code, sign, FAR_SUPPLY, other
    if search == NEAR_HELD:
        return code, sign, NEAR_SUPPLY, near
    trial, trial_sign = span_code(sign, magnitude)
    if search == FAR_SPAN:
        return trial, trial_sign, FAR_SUPPLY, other + (position(trial, trial_sign) - here) * step_high
    return trial, trial_sign, NEAR_SUPPLY, near + (position(trial, trial_sign) - here) * step_low


def lines(code, sign, supply, half):
    magnitude = abs(code)
    levels = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)] + [half]
    return " ".join(f"{level * supply:.6e}" for level in levels)


def records(search, amplifier, code, sign, supply, offset_mv, flips=True, undecided=None, reorder=None):
    half, steps = WINDOW[search] * VOLTS_PER_FF, STEPS[search]
    centre = offset_mv * 1e-3 + 0.3 * half
    low, high = centre - half, centre + half
    out = []
    for step in range(steps):
        middle = 0.5 * (low + high)
        one = middle > offset_mv * 1e-3 if flips else True
        # last cycle decides one this far in mV below the highest zero
        if reorder is not None and step == steps - 1:
            middle, one = low - reorder * 1e-3, True
        output = supply if one else 2e-9
        dip, dip_bar = (supply, 0.01) if one else (0.01, supply)
        if undecided == "far" and step == 0 or undecided == "near" and step == steps - 1:
            dip, dip_bar = 1.2, 0.7
        if undecided == "q_far" and step == 0:
            dip, dip_bar = dip_bar, dip
        out.append(f"offset_record {search} {amplifier} {code} {sign} {step} {middle:.6e} {output:.6e} {supply} "
                   f"{dip:.6e} {dip_bar:.6e}")
        if one:
            high = middle
        else:
            low = middle
    return out


def cycles(search, start, supply, late=False, wordline=False, settling=False, unsensed=False):
    out = []
    for step in range(STEPS[search]):
        begin = start + step * PERIOD
        sense = -1 if unsensed and step == 3 else begin + 1.6e-9
        fall = begin + (46e-9 if late and step == 1 else 11.8e-9)
        level = 0.9 * supply if wordline and step == 2 else 4e-4
        bias = 0.72 * (0.97 if settling and step == 0 else 1.0)
        out.append(f"offset_cycle {search} {step} {begin:.6e} {sense:.6e} {begin + 1.7e-9:.6e} {fall:.6e} "
                   f"{begin + 45e-9:.6e} {level:.6e} {bias:.6e}")
    return out


def log(amplifiers, ready=SUPPLY, never_flips=None, garble=False, wrong_line=None, late=False, wordline=False,
        undecided=None, settling=False, unsensed=False, reorder=None, temperatures=None):
    out = ["Circuit: elvore offset testbench", f"offset_ready {ready:.6e} {SUPPLY}"]
    for index, (sign, magnitude, *_rest) in enumerate(amplifiers):
        out.append(f"offset_code {index} {sign} {magnitude}")
    start = 900e-9
    for search, _ in PHASES:
        entries = [truth(search, amplifier) for amplifier in amplifiers]
        out += cycles(search, start, entries[0][2], late=late and search == HELD, wordline=wordline and search == ZERO,
                      settling=settling and search == NEAR_HELD, unsensed=unsensed and search == FAR_SPAN)
        for index, (code, sign, supply, _) in enumerate(entries):
            shown = code + 1 if wrong_line == (search, index) else code
            out.append(f"offset_lines {search} {index} {lines(shown, sign, supply, int(search != ZERO))}")
        for index, (code, sign, supply, offset) in enumerate(entries):
            out += records(search, index, code, sign, supply, offset, flips=never_flips != (search, index),
                           undecided=undecided[1] if undecided and undecided[0] == (search, index) else None,
                           reorder=reorder[1] if reorder and reorder[0] == (search, index) else None)
        start += STEPS[search] * PERIOD + 300e-9
    if temperatures:
        out.append(f"offset_temperatures {temperatures[0]:g} {temperatures[1]:g}")
    out.append("offset_done")
    if garble:
        out[len(out) // 2] = out[len(out) // 2][:40]
    return "\n".join(out) + "\n"


def main():
    (HERE / "offset_run.log").write_text(log(AMPLIFIERS))
    (HERE / "offset_run_reversed.log").write_text(log(AMPLIFIERS[::-1]))
    (HERE / "offset_never_flips.log").write_text(log(AMPLIFIERS, never_flips=(HELD, 3)))
    (HERE / "offset_garbled.log").write_text(log(AMPLIFIERS, garble=True))
    (HERE / "offset_not_ready.log").write_text(log(AMPLIFIERS, ready=0.2))
    (HERE / "offset_wrong_line.log").write_text(log(AMPLIFIERS, wrong_line=(NEAR_SPAN, 4)))
    (HERE / "offset_sae_late.log").write_text(log(AMPLIFIERS, late=True))
    (HERE / "offset_wordline.log").write_text(log(AMPLIFIERS, wordline=True))
    (HERE / "offset_undecided.log").write_text(log(AMPLIFIERS, undecided=((OTHER_SUPPLY, 6), "far")))
    (HERE / "offset_undecided_near.log").write_text(log(AMPLIFIERS, undecided=((FAR_SPAN, 6), "near")))
    (HERE / "offset_q_disagrees.log").write_text(log(AMPLIFIERS, undecided=((ZERO, 3), "q_far")))
    (HERE / "offset_bias_settling.log").write_text(log(AMPLIFIERS, settling=True))
    (HERE / "offset_unsensed.log").write_text(log(AMPLIFIERS, unsensed=True))
    (HERE / "offset_out_of_order.log").write_text(log(AMPLIFIERS, reorder=((HELD, 5), 0.15)))
    (HERE / "offset_out_of_order_far.log").write_text(log(AMPLIFIERS, reorder=((HELD, 5), 0.3)))
    (HERE / "offset_crossing.log").write_text(log(AMPLIFIERS, temperatures=(0, 70)))
    full = log(AMPLIFIERS).splitlines(keepends=True)
    (HERE / "offset_truncated.log").write_text("".join(full[: len(full) * 3 // 5]))


if __name__ == "__main__":
    main()
