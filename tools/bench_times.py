#!/usr/bin/env python3
"""Time of every bench run of a sign-off, from ngspice's own accounting in each run log."""

import argparse
import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)", re.MULTILINE)


def run_seconds(log):
    """Seconds of the last accounting block in one run log; None where there is none."""
    found = ELAPSED.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def run_logs(folder):
    """Each run log of the sign-off and of its fault reruns, with the bench it belongs to."""
    for log in sorted(folder.glob("spec/*/*/run.log")):
        yield log.parent.parent.name, log
    for log in sorted(folder.glob("faults/*/run/spec/*/*/run.log")):
        yield f"{log.parent.parent.name} (fault {log.parents[4].name})", log


def bench_times(folder):
    """Runs, seconds and the longest run of each bench."""
    totals = collections.defaultdict(lambda: [0, 0.0, 0.0])
    missing = []
    for bench, log in run_logs(folder):
        seconds = run_seconds(log)
        if seconds is None:
            missing.append(log)
            continue
        entry = totals[bench]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
    return dict(totals), missing


def table(totals):
    lines = ["| bench | runs | minutes in all | longest run (s) |", "|---|---|---|---|"]
    for bench, (runs, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} | {longest:.0f} |")
    total = sum(entry[1] for entry in totals.values())
    lines.append(f"| all | {sum(entry[0] for entry in totals.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="a sign-off's folder, such as build/signoff/elvore")
    args = parser.parse_args()

    if not (args.folder / "spec").is_dir():
        print(f"bench_times: no spec folder in {args.folder}", file=sys.stderr)
        return 1
    totals, missing = bench_times(args.folder)
    if not totals:
        print(f"bench_times: no run logs under {args.folder}", file=sys.stderr)
        return 1
    print(table(totals))

    # A log without accounting is a run that stopped early or a deck that lost its rusage line
    for log in missing:
        print(f"bench_times: no accounting in {log}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
