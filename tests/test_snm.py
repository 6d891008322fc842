import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvore.snm import CurveError, lobe_squares, noise_margin, read_curve  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pair(name):
    return CASES / f"snm_{name}_forward.txt", CASES / f"snm_{name}_backward.txt"


@pytest.mark.parametrize("name, side", [("gain2", 0.25), ("gain4", 0.675), ("step46", 0.72), ("step64", 0.72)])
def test_known_square(name, side):
    forward, backward = pair(name)
    assert noise_margin(forward, backward) == pytest.approx(side, abs=2e-3)


@pytest.mark.parametrize("name", ["gain2", "gain4", "step46", "step64"])
def test_swapped_curves_give_the_same_square(name):
    forward, backward = pair(name)
    assert noise_margin(backward, forward) == pytest.approx(noise_margin(forward, backward), abs=1e-6)


def test_lobes_come_in_order():
    low_46, high_46 = lobe_squares(read_curve(pair("step46")[0])[:2], read_curve(pair("step46")[1])[:2])
    low_64, high_64 = lobe_squares(read_curve(pair("step64")[0])[:2], read_curve(pair("step64")[1])[:2])
    assert (low_46, high_46) == pytest.approx((0.72, 0.9), abs=2e-3)
    assert (low_64, high_64) == pytest.approx((0.9, 0.72), abs=2e-3)


def test_lost_lobe_gives_no_margin():
    assert noise_margin(*pair("monostable")) == 0.0


def test_truncated_sweep_fails():
    with pytest.raises(CurveError, match="sweep runs"):
        noise_margin(CASES / "snm_truncated_forward.txt", pair("gain4")[1])


def test_missing_file_fails():
    with pytest.raises(CurveError, match="no such file"):
        noise_margin(CASES / "snm_absent_forward.txt", pair("gain4")[1])


def test_garbled_file_fails():
    with pytest.raises(CurveError):
        noise_margin(CASES / "snm_garbled.txt", pair("gain4")[1])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "elvore.snm"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_the_figure(tmp_path):
    forward, backward = pair("gain4")
    shutil.copy(forward, tmp_path / "snm_qb_of_q.txt")
    shutil.copy(backward, tmp_path / "snm_q_of_qb.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "read_snm_mv = 675.00" in done.stdout


def test_post_fails_without_data(tmp_path):
    shutil.copy(pair("gain4")[0], tmp_path / "snm_qb_of_q.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "read_snm_mv" not in done.stdout
