import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvore.wtrip import RampError, read_ramp, write_trip  # noqa: E402

CASES = ROOT / "tests" / "cases"


def trip(name):
    return write_trip(*read_ramp(CASES / f"wtrip_{name}.txt"))


def test_known_crossing():
    assert trip("known") == pytest.approx(0.490, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("first_point", "start state"),
    ("start_lost", "start state"),
    ("no_crossing", "0 times"),
    ("twice", "2 times"),
    ("truncated", "short of 0 V"),
    ("after_ramp", "outside the ramp"),
])
def test_bad_ramp_fails(name, message):
    with pytest.raises(RampError, match=message):
        trip(name)


def test_missing_file_fails():
    with pytest.raises(RampError, match="no such file"):
        trip("absent")


def test_garbled_file_fails():
    with pytest.raises(RampError):
        trip("garbled")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "elvore.wtrip"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_the_figure(tmp_path):
    shutil.copy(CASES / "wtrip_known.txt", tmp_path / "wtrip_ramp.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "write_trip_mv = 490.0" in done.stdout


def test_post_fails_on_a_bad_ramp(tmp_path):
    shutil.copy(CASES / "wtrip_no_crossing.txt", tmp_path / "wtrip_ramp.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "write_trip_mv" not in done.stdout
