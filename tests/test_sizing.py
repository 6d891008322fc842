import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import size_bitcell  # noqa: E402


def test_sigma_at_minimum_size():
    assert size_bitcell.sigma_vt("n", 0.42, 0.15) * 1e3 == pytest.approx(55, abs=2)


def test_sigma_of_the_access_and_pfet():
    assert size_bitcell.sigma_vt("n", 0.55, 0.18) * 1e3 == pytest.approx(32, abs=1)
    assert size_bitcell.sigma_vt("n", 0.84, 0.15) * 1e3 == pytest.approx(24, abs=1)
    assert size_bitcell.sigma_vt("p", 1.0, 1.0) * 1e3 == pytest.approx(5.856, abs=1e-3)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("idsat")
    with ThreadPoolExecutor(2) as pool:
        jobs = {section: pool.submit(size_bitcell.idsat, section, folder / section) for section in ("tt", "sf", "fs")}
        return {section: job.result() for section, job in jobs.items()}


def test_idsat_at_tt(currents):
    n_current, p_current = currents["tt"]
    assert n_current * 1e6 == pytest.approx(476, rel=0.02)
    assert p_current * 1e6 == pytest.approx(183, rel=0.02)


@pytest.mark.parametrize("section, expected", [("tt", ("typical", "typical")), ("sf", ("fast", "slow")), ("fs", ("slow", "fast"))])
def test_skew_of_each_section(currents, section, expected):
    n_ratio = currents[section][0] / currents["tt"][0]
    p_ratio = currents[section][1] / currents["tt"][1]
    assert (size_bitcell.speed(n_ratio), size_bitcell.speed(p_ratio)) == expected


def test_skew_reads_sf_as_fast_nmos(tmp_path):
    n_speed, p_speed, _ = size_bitcell.skew("sf", tmp_path)
    assert (n_speed, p_speed) == ("fast", "slow")


def test_predicted_bump_matches_ngspice():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "size_bitcell.py"), "tt"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    predicted, simulated = float(figures["read_bump_predicted_mv"]), float(figures["read_bump_ngspice_mv"])
    assert predicted == pytest.approx(simulated, rel=0.05)
    assert float(figures["pull_up_l_um"]) >= 0.25
