import subprocess
from pathlib import Path

import pytest

from elvore.ctrl_bench import BENCHES, ROOT, Bench, BenchError, main, parse, run

TB = BENCHES["tb"]
RESET = BENCHES["reset"]
RTL = ROOT / "rtl" / "elvore_cal.sv"


def controller_variant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    variant = tmp_path / "elvore_cal.sv"
    variant.write_text(text.replace(old, new))
    return (str(variant),)


# the controller as committed
def test_testbench_passes(tmp_path):
    failures, log = run(TB, tmp_path)
    assert failures == 0
    assert "16 runs, 89 decisions" in log


def test_reset_test_passes(tmp_path):
    unknown, log = run(RESET, tmp_path)
    assert unknown == 0
    assert "134 checks of 42 outputs" in log


def test_main_prints_the_figure_alone_on_stdout(capsys):
    assert main(["tb"]) == 0
    assert capsys.readouterr().out == "failures = 0\n"


# faults the testbenches must catch
def test_planted_polarity_fault_fails_the_testbench(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "elvore_cal.sv").write_text(RTL.read_text())
    patch = ROOT / "tests" / "faults" / "sar_polarity.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    failures, _ = run(TB, tmp_path, rtl=(str(copy / "rtl" / "elvore_cal.sv"),))
    assert failures > 0


def test_stale_first_decision_is_caught(tmp_path):
    failures, log = run(TB, tmp_path, plusargs=("+skip_fire=1",))
    assert failures > 0
    assert "no CAL cycle fired (R12)" in log


def test_single_flop_release_is_caught(tmp_path):
    rtl = controller_variant(tmp_path, "rst_sync <= {rst_sync[0], 1'b1};", "rst_sync <= 2'b11;")
    failures, log = run(TB, tmp_path, rtl=rtl)
    assert failures == 16
    assert "(R14)" in log


def test_rising_edge_controller_is_caught(tmp_path):
    text = RTL.read_text().replace("negedge clk", "posedge clk")
    variant = tmp_path / "elvore_cal.sv"
    variant.write_text(text)
    failures, log = run(TB, tmp_path, rtl=(str(variant),))
    assert failures > 0
    assert "(R5)" in log and "(R12)" in log


def test_code_left_out_of_reset_is_caught(tmp_path):
    rtl = controller_variant(tmp_path, "magnitude <= 4'b0000;", "magnitude <= magnitude;")
    unknown, _ = run(RESET, tmp_path, rtl=rtl)
    assert unknown > 0


# runs that cannot give a figure
def test_missing_rtl_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        run(TB, tmp_path, rtl=("rtl/no_such_controller.sv",))


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module elvore_cal (input logic clk\n")
    with pytest.raises(BenchError, match="compile failed"):
        run(TB, tmp_path, rtl=(str(broken),))


def test_fatal_stop_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text('module stops; initial begin $display("failures = 0"); '
                      '$display("stops: done"); $fatal(1, "watchdog"); end endmodule\n')
    with pytest.raises(BenchError, match="simulation failed"):
        run(Bench("stops", str(source), "failures"), tmp_path, rtl=())


# output parsing
def test_parse_reads_the_count():
    assert parse("ctrl_tb: 16 runs\nfailures = 12\nctrl_tb: done\n", TB) == 12


@pytest.mark.parametrize("text", [
    "ctrl_tb: done\n",
    "failures = \nctrl_tb: done\n",
    "failures = 1.5\nctrl_tb: done\n",
    "failures = -3\nctrl_tb: done\n",
    "failures = x\nctrl_tb: done\n",
    "failures = 0\nfailures = 2\nctrl_tb: done\n",
    "failures = 0\n",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        parse(text, TB)
