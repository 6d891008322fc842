#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and write doc/crossings.md."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/elvore.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

# longest first, so three jobs finish together
BENCHES = ["read", "offset", "standby", "bias", "snm", "wtrip", "drv"]

# signoff takes res and cap from the corner alone, so the passive crossings get corners of
# their own in a configuration that includes the project's
PASSIVE_CORNERS = """
[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
params = {wire_scale = 1.11}

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
params = {wire_scale = 0.89}
"""

# Name, description, corner, --at settings, configuration. Every case sets vdd and temp, because
# a row's own temperatures (access_time has 0 and 70 C) would otherwise add runs at those.
CASES = [
    ("ss_0c_1v98", "ss process, 0 C, 1.98 V", "ss", {"vdd": 1.98, "temp": 0}, "project"),
    ("ff_70c_1v62", "ff process, 70 C, 1.62 V", "ff", {"vdd": 1.62, "temp": 70}, "project"),
    ("sf_70c_1v98", "sf process, 70 C, 1.98 V", "sf", {"vdd": 1.98, "temp": 70}, "project"),
    ("fs_0c_1v98", "fs process, 0 C, 1.98 V", "fs", {"vdd": 1.98, "temp": 0}, "project"),
    ("ff_passives_high", "ff process, 70 C, 1.98 V, passives and wires high", "ff_passives_high",
     {"vdd": 1.98, "temp": 70}, "crossings"),
    ("ss_passives_low", "ss process, 0 C, 1.62 V, passives and wires low", "ss_passives_low",
     {"vdd": 1.62, "temp": 0}, "crossings"),
]

# Temperature step with the codes held (R13). Each deck calibrates at the run's temperature
# and reads at the other one; a case runs once its deck is in the tree and is listed as not
# run otherwise. Name, description, deck, temperature given to signoff.
TEMPERATURE_STEPS = [
    ("offset_cal_0c_read_70c", "tt process, 1.8 V, calibration at 0 C, read at 70 C, codes held",
     "benches/offset_cal_0c_read_70c.sp", 0),
    ("offset_cal_70c_read_0c", "tt process, 1.8 V, calibration at 70 C, read at 0 C, codes held",
     "benches/offset_cal_70c_read_0c.sp", 70),
]


def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += load_rows(data["include"])
    return rows + data.get("spec", [])


def crossing_config(out):
    """The project's configuration with the passive corners and any temperature-step benches."""
    text = f'include = "{CONFIG}"\n' + PASSIVE_CORNERS
    for name, _, deck, _ in TEMPERATURE_STEPS:
        if (ROOT / deck).exists():
            text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\npost = "python3 -m elvore.offset"\nminutes = 30\n'
    path = out / "crossings.toml"
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(text)
    return path


def plan(out):
    """(case, description, bench, rows' bench, command, folder) for every run, and the cases not run."""
    crossings = str(crossing_config(out))
    runs = []
    for case, description, corner, settings, which in CASES:
        for bench in BENCHES:
            runs.append((case, description, bench, bench, corner, settings,
                         CONFIG if which == "project" else crossings))
    missing = []
    for name, description, deck, temp in TEMPERATURE_STEPS:
        if (ROOT / deck).exists():
            runs.append((name, description, name, "offset", "tt", {"temp": temp}, crossings))
        else:
            missing.append((name, description, deck))
    return [(case, description, bench, rows_bench,
             command(config, bench, corner, settings, out / case / bench), out / case / bench)
            for case, description, bench, rows_bench, corner, settings, config in runs], missing


def command(config, bench, corner, settings, folder):
    line = ["signoff", "sim", config, bench, "--corner", corner]
    for name, value in settings.items():
        line += ["--at", f"{name}={value}"]
    return line + ["--samples", "0", "--out", str(folder), "-j", "1"]


def run(job):
    """One signoff sim; its output goes beside the run folder, which signoff empties."""
    case, description, bench, rows_bench, line, folder = job
    log = ROOT / folder.parent / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with open(log, "w") as stream:
        stream.write(" ".join(line) + "\n")
        stream.flush()
        process = subprocess.Popen(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as stream:
        stream.write(f"exit {os.waitstatus_to_exitcode(status)}, {time.time() - start:.0f} s, "
                     f"cpu {cpu:.0f} s, from {start:.0f}\n")
    return log


def read_log(log):
    """Signoff's row verdicts, its note where the bench printed nothing, exit code, CPU seconds and span of one run."""
    lines = Path(log).read_text().splitlines() if Path(log).exists() else []
    line = lines[0].split() if lines else []
    bench = line[3] if len(line) > 3 else ""
    verdicts, note, code, cpu, span = {}, "", None, 0.0, None
    for entry in lines[1:]:
        summary = re.match(rf"{re.escape(bench)} \S+(?: \S+=\S+)*: (.*)$", entry)
        if summary and not re.match(r"\w+=", summary.group(1)):
            note = summary.group(1)
        verdict = re.match(r"row (\w+), ([^:]+): ", entry)
        if verdict:
            verdicts[verdict.group(1)] = verdict.group(2)
        end = re.match(r"exit (-?\d+), (\d+) s, cpu (\d+) s, from (\d+)$", entry)
        if end:
            code, cpu = int(end.group(1)), float(end.group(3))
            span = (int(end.group(4)), int(end.group(4)) + int(end.group(2)))
    return {"verdicts": verdicts, "note": note, "exit": code, "cpu": cpu, "span": span}


def read_figures(folder):
    """Every "name = number" line of the run's ngspice and post logs (name: list of values), as signoff reads them.

    Signoff's own summary line is cut short after some 30 figures, so it can't serve the offset bench."""
    figures = {}
    for log in sorted(Path(folder).glob("spec/*/*/run.log")) + sorted(Path(folder).glob("spec/*/*/post.log")):
        for entry in log.read_text(errors="replace").splitlines():
            pair = re.match(r"([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", entry)
            if pair:
                figures.setdefault(pair.group(1), []).append(float(pair.group(2)))
    return figures


def deck_setting(folder):
    """What the run's deck says it was run at: its title line and wire_scale."""
    decks = sorted(Path(folder).glob("spec/*/*/run.sp"))
    if not decks:
        return ""
    text = decks[0].read_text()
    title = text.splitlines()[0].lstrip("* ").removeprefix("run at ")
    scale = re.search(r"^\.param wire_scale=(\S+)", text, re.M)
    return title + (f", wire_scale {scale.group(1)}" if scale else "")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = f"{' and '.join(parts)} {row.get('unit', '')}".strip() if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def judge(row, values, verdict):
    """The result column: signoff's own verdict where it judged the row, else the limit against the figure."""
    if not values:
        return "no figure", False
    if verdict:
        met = verdict.startswith("met")
        return f"{'met' if met else 'not met'} (signoff: {verdict})", met
    if "min" not in row and "max" not in row:
        return "reported, not judged", True
    met = all(row.get("min", value) <= value <= row.get("max", value) for value in values)
    return f"{'met' if met else 'not met'} (this script, nominal sample)", met


def figure_text(values):
    if not values:
        return "none"
    if min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def write(results, missing, rows, cpu_minutes, wall_minutes):
    """The document, from per-run results: (case, description, bench, rows' bench, folder, log result, setting)."""
    lines = [
        "Generated by tools/crossings.py from the runs it names; do not edit by hand.",
        "",
        "# Corner crossings",
        "",
        "The five sign-off corners put the supply, temperature and passives where the specification's "
        "rows are judged. The crossings put them at the other ends of their ranges, so each block's "
        "shortest bench is run once more with the process at one extreme and the supply, temperature "
        "or passives at the opposite one. Every run is schematic and has mismatch off (`--samples 0`), "
        "so it is the nominal sample only.",
        "",
        "Rows that carry mismatch samples (read_snm, write_trip, retention_voltage and the offset rows) "
        "are left out by signoff at `--samples 0`, while their benches still print the figures. We "
        "compare those figures with the row's limit here, marked as this script's comparison. A nominal "
        "figure that meets the limit does not close such a row, which is specified for its worst "
        "mismatch sample. Every other row is judged by signoff itself, at the crossing in place of the "
        "row's own corners.",
        "",
        "## Cases",
        "",
        "| case | description | set in the deck |",
        "|---|---|---|",
    ]
    settings = {}
    for case, description, _, _, _, _, setting in results:
        if setting and case not in settings:
            settings[case] = setting
    seen = []
    for case, description, *_ in results:
        if case not in seen:
            seen.append(case)
            lines.append(f"| {case} | {description} | {settings.get(case, 'no deck')} |")
    for case, description, deck in missing:
        lines.append(f"| {case} | {description} | not run yet: its deck ({deck}) is not in the tree |")

    lines += ["", "## Results", "",
              "| case | bench | row | figure | value | limit | result | run folder |",
              "|---|---|---|---|---|---|---|---|"]
    failures, misses = [], []
    for case, _, bench, rows_bench, folder, result, _ in results:
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == rows_bench]
        # signoff exits 1 on a missed row too, so only an exit with nothing missed is a failed run
        missed = any(not verdict.startswith("met") for verdict in result["verdicts"].values())
        if result["exit"] is None or result["note"] or not result["figures"] or (result["exit"] != 0 and not missed):
            failures.append(f"{case} {bench}" + (f" ({result['note']})" if result["note"] else ""))
        for row in bench_rows:
            figure = row["figure"].split(".")[1]
            values = result["figures"].get(figure, [])
            text, met = judge(row, values, result["verdicts"].get(row["name"]))
            if not values:
                failures.append(f"{case} {bench} {figure}")
            elif not met:
                misses.append(f"{case} {bench} {row['name']}")
            lines.append(f"| {case} | {bench} | {row['name']} | {figure} | {figure_text(values)} | "
                         f"{limit_text(row)} | {text} | {folder} |")

    benches = {rows_bench for _, _, _, rows_bench, *_ in results}
    single = [row for row in rows if row["figure"].split(".")[0] in benches and len(row.get("corners", [])) == 1]
    if single:
        lines += ["", "Some rows are specified at one corner only: "
                  + ", ".join(f"{row['name']} at {row['corners'][0]}" for row in single)
                  + ". At a crossing they are held to the same limit, which shows the margin there but "
                  "asks more than the specification does."]

    lines += ["", "## Not run", "",
              "The macro bench is left out. It is not a shortest bench, and one run takes about 30 minutes."]
    for case, description, _ in missing:
        lines.append(f"The case {case} ({description}) is not run yet, because its deck is not in the tree.")
    lines += ["", "## Summary", "",
              f"The runs took {cpu_minutes:.0f} CPU-minutes, and {wall_minutes:.0f} minutes of wall time "
              "in which at least one was going."]
    if failures:
        lines.append("These runs failed or left a figure out: " + "; ".join(failures) + ".")
    if misses:
        lines.append("These rows are not met: " + "; ".join(misses) + ".")
    if not failures and not misses:
        lines.append("Every run printed its figures, and every judged row is met.")
    return "\n".join(lines) + "\n", failures, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff runs at once")
    parser.add_argument("--only", nargs="*", metavar="CASE/BENCH",
                        help="run these alone and take the others from their last logs (none: run nothing)")
    args = parser.parse_args()

    jobs, missing = plan(OUT)
    chosen = [job for job in jobs if args.only is None or f"{job[0]}/{job[2]}" in args.only]
    if args.only and len(chosen) != len(args.only):
        sys.exit(f"no such case/bench among {', '.join(args.only)}")
    if chosen:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for log in pool.map(run, sorted(chosen, key=lambda job: BENCHES.index(job[3]))):
                print(f"done {log.relative_to(ROOT)}", flush=True)

    results = []
    for case, description, bench, rows_bench, _, folder in jobs:
        result = read_log(ROOT / folder.parent / f"{bench}.log")
        result["figures"] = read_figures(ROOT / folder)
        results.append((case, description, bench, rows_bench, str(folder), result, deck_setting(ROOT / folder)))
    cpu = sum(result["cpu"] for *_, result, _ in results) / 60
    # wall time while any run was going, so a later --only run adds its own time and no gap
    wall, reach = 0, 0
    for begin, end in sorted(result["span"] for *_, result, _ in results if result["span"]):
        wall += max(0, end - max(begin, reach))
        reach = max(reach, end)
    wall /= 60
    text, failures, misses = write(results, missing, load_rows(), cpu, wall)
    (ROOT / DOC).write_text(text)
    print(f"wrote {DOC}: {len(failures)} failed runs or missing figures, {len(misses)} rows not met")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
