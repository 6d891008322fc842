"""Sense-amplifier offset: the threshold search and the offset testbench's post."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

LOG = "run.log"
AMPLIFIERS = 8
FULL_SCALE = 15

# Searches the testbench runs, by the number it prints
HELD, ZERO, OTHER_SUPPLY, FAR_SPAN, NEAR_HELD, NEAR_SPAN = range(6)

# Supplies: the corner's own, where the controller calibrates, the far end of the range
# from it, and the near end (1.62 V at tt)
CALIBRATION, FAR, NEAR = "calibration", "far", "near"

# Order of the searches and the supply of each
PHASES = [
    (ZERO, CALIBRATION), (HELD, CALIBRATION),
    (OTHER_SUPPLY, FAR), (FAR_SPAN, FAR),
    (NEAR_HELD, NEAR), (NEAR_SPAN, NEAR),
]

# The step at each end of the supply range is taken between the held code and the code
# SPAN_CODE steps across zero from it, so the span is never shorter than SPAN_CODE steps.
SPAN_CODE = 8

# Bisection steps, and half-widths in fF of PCH_N coupling onto one bitline around each
# search's predicted threshold
STEPS = {ZERO: 8, HELD: 6, OTHER_SUPPLY: 5, FAR_SPAN: 7, NEAR_HELD: 5, NEAR_SPAN: 6}
WINDOW = {ZERO: 2.5, HELD: 0.5, OTHER_SUPPLY: 0.25, NEAR_HELD: 0.25, FAR_SPAN: 1.5, NEAR_SPAN: 0.6}

# step in fF, where the held code is too near zero to give one
STEP_GUESS = 0.2

# Decisions out of order by less than this, in volts, are taken as one threshold. An
# amplifier's decision at one input repeats only to about 0.1 mV from cycle to cycle with
# the time step, and the searches end on brackets of about 0.6 mV.
ORDER_TOLERANCE = 0.2e-3

# A latch output between these fractions of the supply has not resolved
UNRESOLVED = (0.2, 0.8)

# An amplifier has decided once its outputs lie this fraction of the supply apart
DECIDED = 0.6

# The tail bias has settled when every cycle of a search sees it within this fraction of
# its level in the search's last cycle
BIAS_SETTLED = 0.01


class OffsetError(ValueError):
    pass


def bisect_threshold(decide, start, stop, steps):
    """Input at which decide(x) changes, after `steps` bisection steps between start and stop.

    decide must be monotonic over the interval, rising or falling, and start and stop may come
    in either order. The midpoint of the last bracket is returned, with its sign.
    """
    if steps < 1:
        raise OffsetError("the search needs at least one step")
    first = bool(decide(start))
    if bool(decide(stop)) == first:
        raise OffsetError("the decision never changes within the interval")
    near, far = start, stop
    for _ in range(steps):
        middle = 0.5 * (near + far)
        if bool(decide(middle)) == first:
            near = middle
        else:
            far = middle
    return 0.5 * (near + far)


def threshold(points, supply):
    """Differential in volts where the decision flips, from (differential, output) pairs.

    Output above half the supply is a one. Every one must lie above every zero, or below the
    highest zero by less than ORDER_TOLERANCE, where the midpoint of the overlap is returned.
    """
    if not points:
        raise OffsetError("no search points")
    ones, zeros = [], []
    for differential, output in points:
        if UNRESOLVED[0] * supply < output < UNRESOLVED[1] * supply:
            raise OffsetError(f"output {output:.3g} V at {differential * 1e3:.3f} mV has not resolved")
        (ones if output > 0.5 * supply else zeros).append(differential)
    if not ones or not zeros:
        raise OffsetError("the decision never flips")
    if min(ones) <= max(zeros) - ORDER_TOLERANCE:
        raise OffsetError(f"the decision is not monotonic in the differential (a one at {min(ones) * 1e3:.3f} mV, "
                          f"a zero at {max(zeros) * 1e3:.3f} mV)")
    return 0.5 * (min(ones) + max(zeros))


def worst_magnitude(values):
    if not values:
        raise OffsetError("no values")
    return max(abs(value) for value in values)


@dataclass
class Search:
    code: int
    sign: int
    supply: float
    points: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    lines: tuple = None


@dataclass
class Cycle:
    start: float
    sense: float
    rise: float
    fall: float
    read: float
    wordline: float
    bias: float


@dataclass
class Run:
    ready: float = None
    supply: float = None
    codes: dict = field(default_factory=dict)
    searches: dict = field(default_factory=dict)
    cycles: dict = field(default_factory=dict)
    temperatures: tuple = None
    done: bool = False


def signed_code(sign, magnitude):
    return magnitude if sign else -magnitude


def trim_position(code, sign):
    """Trim in steps with the half leg on: the code plus half a step toward its sign."""
    return code + (0.5 if sign else -0.5)


def position(search):
    return trim_position(search.code, search.sign)


def span_code(sign, magnitude):
    """Code and sign SPAN_CODE steps across zero from the held code, for the step."""
    held = trim_position(signed_code(sign, magnitude), sign)
    return (SPAN_CODE, 1) if held < 0 else (-SPAN_CODE, 0)


def read_log(path):
    """The testbench's offset_* lines from an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    run = Run()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("offset_"):
            continue
        try:
            if words[0] == "offset_ready" and len(words) == 3:
                run.ready, run.supply = float(words[1]), float(words[2])
            elif words[0] == "offset_code" and len(words) == 4:
                amplifier, sign, magnitude = (int(float(word)) for word in words[1:])
                if sign not in (0, 1) or not 0 <= magnitude <= FULL_SCALE:
                    raise ValueError("code out of range")
                run.codes[amplifier] = (sign, magnitude)
            elif words[0] == "offset_cycle" and len(words) == 10:
                search, step = (int(float(word)) for word in words[1:3])
                if (search, step) in run.cycles:
                    raise ValueError("cycle repeated")
                run.cycles[search, step] = Cycle(*(float(word) for word in words[3:]))
            elif words[0] == "offset_lines" and len(words) == 9:
                search, amplifier = (int(float(word)) for word in words[1:3])
                run.searches.setdefault((search, amplifier), Search(None, None, None)).lines = tuple(
                    float(word) for word in words[3:])
            elif words[0] == "offset_record" and len(words) == 11:
                search, amplifier, code, sign, step = (int(float(word)) for word in words[1:6])
                differential, output, supply, out, out_bar = (float(word) for word in words[6:])
                entry = run.searches.setdefault((search, amplifier), Search(None, None, None))
                if not entry.points:
                    entry.code, entry.sign, entry.supply = code, sign, supply
                if (entry.code, entry.sign, entry.supply) != (code, sign, supply) or step != len(entry.points):
                    raise ValueError("record out of order")
                entry.points.append((differential, output))
                entry.outputs.append((out, out_bar))
            elif words[0] == "offset_temperatures" and len(words) == 3:
                run.temperatures = tuple(float(word) for word in words[1:])
            elif words[0] == "offset_done" and len(words) == 1:
                run.done = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise OffsetError(f"{path}:{number}: {error}: {line.strip()}") from None
    return run


def level(value, supply, what):
    if UNRESOLVED[0] * supply < value < UNRESOLVED[1] * supply:
        raise OffsetError(f"{what} at {value:.3g} V has not resolved")
    return value > 0.5 * supply


def check_cycles(run, search, supply):
    """Each cycle fired SAE once with the tail bias settled, SAE fell before Q was read, and
    the wordlines stayed off."""
    cycles = []
    for step in range(STEPS[search]):
        cycle = run.cycles.get((search, step))
        if cycle is None:
            raise OffsetError(f"search {search}: no timing for cycle {step}")
        if not cycle.start < cycle.sense <= cycle.rise < cycle.fall < cycle.read:
            raise OffsetError(f"search {search}, cycle {step}: SAE did not rise and fall before Q was read")
        if cycle.wordline > 0.1 * supply:
            raise OffsetError(f"search {search}, cycle {step}: WLEN rose to {cycle.wordline:.3g} V in a calibration cycle")
        cycles.append(cycle)
    settled = cycles[-1].bias
    for step, cycle in enumerate(cycles):
        if not settled > 0 or abs(cycle.bias - settled) > BIAS_SETTLED * settled:
            raise OffsetError(f"search {search}, cycle {step}: VBN at {cycle.bias:.4g} V against {settled:.4g} V "
                              "in the last cycle, the tail bias had not settled")


def decided_points(entry, search, amplifier):
    """The search points of the cycles in which the amplifier decided before SAE fell.

    Q is held by the output latch, so a cycle whose amplifier never resolved leaves the last
    decision on Q and must not count, nor one where Q disagrees with the outputs. Near the
    threshold the amplifier can still be resolving when SAE falls; such a cycle is dropped,
    which only widens the bracket. One more than ORDER_TOLERANCE outside the bracket of the
    decided cycles fails.
    """
    where = f"search {search} of amplifier {amplifier}"
    decided, dropped = [], []
    for step, ((differential, output), (out, out_bar)) in enumerate(zip(entry.points, entry.outputs)):
        if abs(out - out_bar) < DECIDED * entry.supply:
            dropped.append((step, differential, f"the amplifier did not decide (outputs at {out:.3g} and "
                                                f"{out_bar:.3g} V as SAE fell)"))
        elif (output > 0.5 * entry.supply) != (out_bar < out):
            dropped.append((step, differential, "Q does not follow the amplifier's decision"))
        else:
            decided.append((differential, output))
    ones = [differential for differential, output in decided if output > 0.5 * entry.supply]
    zeros = [differential for differential, output in decided if output <= 0.5 * entry.supply]
    low, high = sorted((max(zeros), min(ones))) if zeros and ones else (None, None)
    for step, differential, what in dropped:
        if low is None or not low - ORDER_TOLERANCE < differential < high + ORDER_TOLERANCE:
            raise OffsetError(f"{where}, cycle {step}: {what} away from its threshold")
    return decided


def check_lines(entry, search, amplifier):
    """The trim lines and HALF carry the code and half leg that the search asked for."""
    if entry.lines is None:
        raise OffsetError(f"search {search} of amplifier {amplifier}: no trim line levels")
    what = f"search {search} of amplifier {amplifier}: trim line"
    sign, *magnitude, half = (level(value, entry.supply, what) for value in entry.lines)
    magnitude = sum(8 >> index for index, bit in enumerate(magnitude) if bit)
    if (int(sign), signed_code(sign, magnitude)) != (entry.sign, entry.code):
        raise OffsetError(f"{what}s carry {signed_code(sign, magnitude)} (sign {int(sign)}) for code {entry.code}")
    if half != (search != ZERO):
        raise OffsetError(f"search {search} of amplifier {amplifier}: the half leg is {'on' if half else 'off'}")


def figures(run):
    """Figures of one mismatch sample, as (name, value) pairs in printing order."""
    if run.ready is None or run.supply is None:
        raise OffsetError("no READY level in the log")
    if run.ready < 0.5 * run.supply:
        raise OffsetError(f"READY is {run.ready:.3g} V after calibration")
    if not run.done:
        raise OffsetError("the searches did not finish")
    if sorted(run.codes) != list(range(AMPLIFIERS)):
        raise OffsetError(f"codes for amplifiers {sorted(run.codes)}")

    offsets = {}
    for search, _ in PHASES:
        for amplifier in range(AMPLIFIERS):
            entry = run.searches.get((search, amplifier))
            if entry is None or len(entry.points) != STEPS[search]:
                raise OffsetError(f"search {search} of amplifier {amplifier} is missing or short")
            check_lines(entry, search, amplifier)
            points = decided_points(entry, search, amplifier)
            try:
                offsets[search, amplifier] = threshold(points, entry.supply)
            except OffsetError as error:
                raise OffsetError(f"search {search} of amplifier {amplifier}: {error}") from None
        check_cycles(run, search, run.searches[search, 0].supply)

    # which of the two ends is the low one
    ends = {FAR: (OTHER_SUPPLY, FAR_SPAN), NEAR: (NEAR_HELD, NEAR_SPAN)}
    low, high = sorted(ends.values(), key=lambda pair: run.searches[pair[0], 0].supply)
    if not run.searches[low[0], 0].supply < run.searches[high[0], 0].supply:
        raise OffsetError("the step was taken at one supply only")

    def step(pair, amplifier):
        first, second = sorted(pair, key=lambda search: position(run.searches[search, amplifier]))
        span = position(run.searches[second, amplifier]) - position(run.searches[first, amplifier])
        if span < SPAN_CODE:
            raise OffsetError(f"amplifier {amplifier}: the step spans {span:g} codes")
        value = (offsets[second, amplifier] - offsets[first, amplifier]) / span
        if value <= 0:
            raise OffsetError(f"amplifier {amplifier}: the trim step has the wrong sign ({value * 1e3:.3f} mV)")
        return value

    raw, trimmed, headroom, steps, drifts, details = [], [], [], [], [], []
    for amplifier in range(AMPLIFIERS):
        sign, magnitude = run.codes[amplifier]
        held = signed_code(sign, magnitude)
        for search in (HELD, OTHER_SUPPLY, NEAR_HELD):
            if (run.searches[search, amplifier].code, run.searches[search, amplifier].sign) != (held, sign):
                raise OffsetError(f"amplifier {amplifier} was searched at another code than it holds")
        for search in (FAR_SPAN, NEAR_SPAN):
            if (run.searches[search, amplifier].code, run.searches[search, amplifier].sign) != span_code(sign, magnitude):
                raise OffsetError(f"amplifier {amplifier}: search {search} ran at another code than the span's")
        step_low, step_high = step(low, amplifier), step(high, amplifier)

        raw.append(offsets[ZERO, amplifier])
        trimmed.append(max(abs(offsets[search, amplifier]) for search in (HELD, OTHER_SUPPLY, NEAR_HELD)))
        headroom.append(FULL_SCALE - magnitude)
        steps += [step_low, step_high]
        drifts.append(abs(step_high / step_low - 1))
        details += [
            (f"sar_code_{amplifier}", held),
            (f"held_mv_{amplifier}", offsets[HELD, amplifier] * 1e3),
            (f"other_supply_mv_{amplifier}", offsets[OTHER_SUPPLY, amplifier] * 1e3),
            (f"near_supply_mv_{amplifier}", offsets[NEAR_HELD, amplifier] * 1e3),
            (f"lsb_low_mv_{amplifier}", step_low * 1e3),
            (f"lsb_high_mv_{amplifier}", step_high * 1e3),
        ]

    rows = [("raw_mv", value * 1e3) for value in raw]
    rows += [
        ("trimmed_mv", worst_magnitude(trimmed) * 1e3),
        ("trim_headroom_lsb", min(headroom)),
        ("lsb_mv", sum(steps) / len(steps) * 1e3),
        ("lsb_min_mv", min(steps) * 1e3),
        ("lsb_max_mv", max(steps) * 1e3),
        ("lsb_drift_pct", max(drifts) * 100),
        ("other_supply_v", run.searches[OTHER_SUPPLY, 0].supply),
        ("near_supply_v", run.searches[NEAR_HELD, 0].supply),
    ]
    if run.temperatures:
        rows += [("calibration_temp_c", run.temperatures[0]), ("search_temp_c", run.temperatures[1])]
    return rows + details


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        rows = figures(read_log(Path(folder, LOG)))
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    for name, value in rows:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
