"""Controller testbenches in Icarus: compile, run and print their figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/elvore_cal.sv",)
TIMEOUT_S = 300


@dataclass(frozen=True)
class Bench:
    top: str
    source: str
    figure: str


BENCHES = {
    "tb": Bench("ctrl_tb", "tests/ctrl/ctrl_tb.sv", "failures"),
    "reset": Bench("ctrl_reset", "tests/ctrl/ctrl_reset.sv", "unknown_outputs"),
}


class BenchError(RuntimeError):
    pass


def parse(text, bench):
    """The figure of a finished run; anything else in its place raises BenchError."""
    figure = re.compile(rf"^{bench.figure}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(figure.match, text.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"{bench.top}: expected one '{bench.figure} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{bench.top}: '{bench.figure} = {values[0]}' is not a count")
    if f"{bench.top}: done" not in text.splitlines():
        raise BenchError(f"{bench.top}: the run did not reach its end")
    return int(values[0])


def run(bench, workdir, rtl=RTL, plusargs=()):
    """Compile the bench with the RTL, run it in workdir, and return (figure value, log)."""
    sources = [ROOT / bench.source] + [ROOT / path for path in rtl]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{bench.top}: missing source {source}")

    image = Path(workdir) / f"{bench.top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.top}: compile failed\n{compiled.stdout}{compiled.stderr}")

    try:
        simulated = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                                   text=True, cwd=workdir, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{bench.top}: no end after {TIMEOUT_S} s") from error
    log = simulated.stdout + simulated.stderr
    (Path(workdir) / f"{bench.top}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"{bench.top}: simulation failed (exit {simulated.returncode})\n{log}")
    return parse(simulated.stdout, bench), log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("plusargs", nargs="*", help="passed to vvp, for example +show_codes")
    args = parser.parse_args(argv)
    bench = BENCHES[args.bench]

    # Outside signoff the run folder is a temporary one
    workdir = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        try:
            value, log = run(bench, workdir or scratch, plusargs=args.plusargs)
        except BenchError as error:
            print(error, file=sys.stderr)
            return 1
    for line in log.splitlines():
        if not line.startswith(f"{bench.figure} "):
            print(line, file=sys.stderr)
    print(f"{bench.figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
