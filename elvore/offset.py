"""Sense-amplifier offset: the threshold search and the offset testbench's post."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

LOG = "run.log"
AMPLIFIERS = 8
FULL_SCALE = 15

# Searches the testbench runs, by the number it prints, and their bisection steps
HELD, ZERO, BELOW, ABOVE, OTHER_SUPPLY = range(5)
STEPS = {HELD: 6, ZERO: 7, BELOW: 7, ABOVE: 7, OTHER_SUPPLY: 6}

# Bisection windows in fF of coupling onto one bitline, about 57 mV/fF at tt. The untrimmed
# search spans +-1.2 fF, since the worst raw offset of the 584 amplifiers in the CI run of
# 0fc7e00 was 30 mV.
WINDOW = {HELD: 0.3, ZERO: 1.2, BELOW: 0.3, ABOVE: 0.3, OTHER_SUPPLY: 0.3}

# A latch output between these fractions of the supply has not resolved
UNRESOLVED = (0.2, 0.8)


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

    Output above half the supply is a one. Every one must lie above every zero.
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
    if min(ones) <= max(zeros):
        raise OffsetError("the decision is not monotonic in the differential")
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


@dataclass
class Run:
    ready: float = None
    supply: float = None
    codes: dict = field(default_factory=dict)
    searches: dict = field(default_factory=dict)
    trim_sum: float = None
    done: bool = False


def signed_code(sign, magnitude):
    return magnitude if sign else -magnitude


def position(search):
    """Trim in steps with the half leg on: the code plus half a step toward its sign."""
    return search.code + (0.5 if search.sign else -0.5)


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
            elif words[0] == "offset_record" and len(words) == 9:
                search, amplifier, code, sign, step = (int(float(word)) for word in words[1:6])
                differential, output, supply = (float(word) for word in words[6:])
                key = (search, amplifier)
                if key not in run.searches:
                    run.searches[key] = Search(code, sign, supply)
                entry = run.searches[key]
                if (entry.code, entry.sign) != (code, sign) or step != len(entry.points):
                    raise ValueError("record out of order")
                entry.points.append((differential, output))
            elif words[0] == "offset_trim_check" and len(words) == 2:
                run.trim_sum = float(words[1])
            elif words[0] == "offset_done" and len(words) == 1:
                run.done = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise OffsetError(f"{path}:{number}: {error}: {line.strip()}") from None
    return run


def figures(run):
    """Figures of one mismatch sample, as (name, value) pairs in printing order."""
    if run.ready is None or run.supply is None:
        raise OffsetError("no READY level in the log")
    if run.ready < 0.5 * run.supply:
        raise OffsetError(f"READY is {run.ready:.3g} V after calibration")
    if not run.done:
        raise OffsetError("the searches did not finish")
    if run.trim_sum is None or run.trim_sum > 0.1 * run.supply:
        raise OffsetError("the controller's trim lines were not all low during the searches")
    if sorted(run.codes) != list(range(AMPLIFIERS)):
        raise OffsetError(f"codes for amplifiers {sorted(run.codes)}")

    offsets = {}
    for search in (HELD, ZERO, BELOW, ABOVE, OTHER_SUPPLY):
        for amplifier in range(AMPLIFIERS):
            entry = run.searches.get((search, amplifier))
            if entry is None or len(entry.points) != STEPS[search]:
                raise OffsetError(f"search {search} of amplifier {amplifier} is missing or short")
            try:
                offsets[search, amplifier] = threshold(entry.points, entry.supply)
            except OffsetError as error:
                raise OffsetError(f"search {search} of amplifier {amplifier}: {error}") from None

    raw, trimmed, headroom, steps, details = [], [], [], [], []
    for amplifier in range(AMPLIFIERS):
        sign, magnitude = run.codes[amplifier]
        held = signed_code(sign, magnitude)
        if run.searches[HELD, amplifier].code != held:
            raise OffsetError(f"amplifier {amplifier} was searched at another code than it holds")
        below, above = run.searches[BELOW, amplifier].code, run.searches[ABOVE, amplifier].code
        if above <= below:
            raise OffsetError(f"amplifier {amplifier}: codes {below} and {above} around the held one")
        # the half leg sits on the sign's side, so it moves by one step where the sign changes
        span = position(run.searches[ABOVE, amplifier]) - position(run.searches[BELOW, amplifier])
        step = (offsets[ABOVE, amplifier] - offsets[BELOW, amplifier]) / span
        if step <= 0:
            raise OffsetError(f"amplifier {amplifier}: the trim step has the wrong sign ({step * 1e3:.3f} mV)")

        static = min(((below, BELOW), (held, HELD), (above, ABOVE)), key=lambda pair: abs(offsets[pair[1], amplifier]))[0]
        raw.append(offsets[ZERO, amplifier])
        trimmed.append(max(abs(offsets[HELD, amplifier]), abs(offsets[OTHER_SUPPLY, amplifier])))
        headroom.append(FULL_SCALE - magnitude)
        steps.append(step)
        details += [
            (f"sar_code_{amplifier}", held),
            (f"static_code_{amplifier}", static),
            (f"held_mv_{amplifier}", offsets[HELD, amplifier] * 1e3),
            (f"other_supply_mv_{amplifier}", offsets[OTHER_SUPPLY, amplifier] * 1e3),
            (f"lsb_mv_{amplifier}", step * 1e3),
        ]

    rows = [("raw_mv", value * 1e3) for value in raw]
    rows += [
        ("trimmed_mv", worst_magnitude(trimmed) * 1e3),
        ("trim_headroom_lsb", min(headroom)),
        ("lsb_min_mv", min(steps) * 1e3),
        ("lsb_max_mv", max(steps) * 1e3),
        ("other_supply_v", run.searches[OTHER_SUPPLY, 0].supply),
    ]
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
