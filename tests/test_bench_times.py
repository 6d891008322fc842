import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench_times  # noqa: E402

ACCOUNTING = "No. of Data Rows : 12\nTotal elapsed time (seconds) = 61.5 \nTotal DRAM available = 1 MB.\n"


def write_log(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_sums_each_bench(tmp_path):
    write_log(tmp_path, "offset", "tt_sample_1", ACCOUNTING)
    write_log(tmp_path, "offset", "tt_sample_2", ACCOUNTING.replace("61.5", "58.5"))
    write_log(tmp_path, "read", "tt", ACCOUNTING.replace("61.5", "120"))
    totals, missing = bench_times.bench_times(tmp_path)
    assert missing == []
    assert totals["offset"] == [2, 120.0, 61.5]
    assert totals["read"] == [1, 120.0, 120.0]


def test_fault_reruns_count_apart(tmp_path):
    write_log(tmp_path, "standby", "tt", ACCOUNTING)
    rerun = tmp_path / "faults" / "wldrv_pullup_length" / "run"
    write_log(rerun, "standby", "ff", ACCOUNTING)
    totals, _ = bench_times.bench_times(tmp_path)
    assert set(totals) == {"standby", "standby (fault wldrv_pullup_length)"}


def test_log_without_accounting_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, "macro", "tt", ACCOUNTING)
    write_log(tmp_path, "macro", "ss", "simulation interrupted\n")
    monkeypatch.setattr(sys, "argv", ["bench_times.py", str(tmp_path)])
    assert bench_times.main() == 1
    assert "no accounting" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, monkeypatch):
    (tmp_path / "spec").mkdir()
    monkeypatch.setattr(sys, "argv", ["bench_times.py", str(tmp_path)])
    assert bench_times.main() == 1
