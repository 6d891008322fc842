from pathlib import Path

import pytest

from elvore.offset import OffsetError, bisect_threshold, figures, read_log, threshold, worst_magnitude

CASES = Path(__file__).parent / "cases"


# threshold search
@pytest.mark.parametrize("offset", [0.0123, -0.0071])
@pytest.mark.parametrize("order", [(-0.05, 0.05), (0.05, -0.05)])
def test_bisection_finds_signed_offset_in_both_orders(offset, order):
    found = bisect_threshold(lambda x: x > offset, *order, steps=20)
    assert found == pytest.approx(offset, abs=1e-6)


def test_bisection_with_falling_decision():
    found = bisect_threshold(lambda x: x < -0.004, -0.05, 0.05, steps=20)
    assert found == pytest.approx(-0.004, abs=1e-6)


def test_bisection_fails_when_the_decision_never_flips():
    with pytest.raises(OffsetError):
        bisect_threshold(lambda x: True, -0.05, 0.05, steps=10)


def test_bisection_fails_for_an_offset_outside_the_interval():
    with pytest.raises(OffsetError):
        bisect_threshold(lambda x: x > 0.08, -0.05, 0.05, steps=10)


# threshold from the testbench's points
@pytest.mark.parametrize("reverse", [False, True])
def test_threshold_from_points_in_both_orders(reverse):
    points = [(-0.004, 0.0), (0.002, 1.8), (-0.001, 0.0), (0.0005, 1.8), (-0.0002, 0.0)]
    if reverse:
        points = points[::-1]
    assert threshold(points, 1.8) == pytest.approx(0.00015, abs=1e-9)


def test_threshold_keeps_its_sign():
    points = [(-0.006, 0.0), (-0.004, 1.8), (-0.005, 1.8)]
    assert threshold(points, 1.8) == pytest.approx(-0.0055, abs=1e-9)


def test_threshold_fails_without_a_flip():
    with pytest.raises(OffsetError):
        threshold([(-0.01, 1.8), (0.01, 1.8)], 1.8)


def test_threshold_fails_when_not_monotonic():
    with pytest.raises(OffsetError):
        threshold([(-0.01, 1.8), (0.01, 0.0)], 1.8)


def test_threshold_fails_on_an_unresolved_output():
    with pytest.raises(OffsetError):
        threshold([(-0.01, 0.0), (0.01, 0.9)], 1.8)


@pytest.mark.parametrize("values", [[-7.5, 3.0], [3.0, -7.5]])
def test_worst_magnitude_in_both_orders(values):
    assert worst_magnitude(values) == 7.5


# the post on whole logs
def rows(name):
    return dict(figures(read_log(CASES / name)))


def raw_values(name):
    return [value for key, value in figures(read_log(CASES / name)) if key == "raw_mv"]


def test_log_figures():
    result = rows("offset_run.log")
    assert result["trimmed_mv"] == pytest.approx(3.4, abs=0.35)
    assert result["trim_headroom_lsb"] == 2
    assert result["lsb_min_mv"] == pytest.approx(3.5, abs=0.1)
    assert result["lsb_max_mv"] == pytest.approx(4.3, abs=0.1)
    assert result["lsb_mv"] == pytest.approx(4.01, abs=0.1)
    assert result["sar_code_2"] == 13
    assert result["sar_code_1"] == -3
    assert result["held_mv_4"] == pytest.approx(-1.4, abs=0.35)
    assert result["other_supply_v"] == pytest.approx(1.98)
    assert result["near_supply_v"] == pytest.approx(1.62)
    assert result["near_supply_mv_5"] == pytest.approx(2.9, abs=0.35)


def test_log_step_drift_with_the_supply():
    result = rows("offset_run.log")
    assert result["lsb_low_mv_6"] == pytest.approx(3.5, abs=0.1)
    assert result["lsb_high_mv_6"] == pytest.approx(3.71, abs=0.1)
    assert result["lsb_drift_pct"] == pytest.approx(6.0, abs=1.5)


def test_log_raw_offsets_keep_order_and_sign():
    expected = [-16.0, 12.5, -52.0, 1.0, -28.0, 24.0, -4.5, 36.0]
    assert raw_values("offset_run.log") == pytest.approx(expected, abs=1.2)


def test_log_worst_values_in_the_other_amplifier_order():
    forward, backward = rows("offset_run.log"), rows("offset_run_reversed.log")
    assert backward["trimmed_mv"] == pytest.approx(forward["trimmed_mv"])
    assert backward["trim_headroom_lsb"] == forward["trim_headroom_lsb"]
    assert backward["lsb_drift_pct"] == pytest.approx(forward["lsb_drift_pct"], abs=1.0)
    assert backward["lsb_high_mv_1"] == pytest.approx(3.71, abs=0.1)
    assert backward["sar_code_5"] == 13
    assert raw_values("offset_run_reversed.log") == pytest.approx(raw_values("offset_run.log")[::-1], abs=1.2)


@pytest.mark.parametrize("name", [
    "offset_never_flips.log", "offset_garbled.log", "offset_not_ready.log", "offset_truncated.log",
    "offset_wrong_line.log", "offset_sae_late.log", "offset_wordline.log", "offset_undecided.log",
    "offset_bias_settling.log", "offset_q_disagrees.log", "offset_unsensed.log", "offset_out_of_order_far.log",
])
def test_bad_logs_fail(name):
    with pytest.raises(OffsetError):
        figures(read_log(CASES / name))


def test_cycle_left_undecided_at_the_threshold_is_dropped():
    assert rows("offset_undecided_near.log")["lsb_high_mv_6"] == pytest.approx(3.71, abs=0.1)


def test_decisions_out_of_order_within_the_tolerance():
    result = rows("offset_out_of_order.log")
    assert result["held_mv_5"] == pytest.approx(1.6, abs=0.35)


@pytest.mark.parametrize("gap", [0.1e-3, 0.19e-3])
def test_threshold_allows_a_small_overlap(gap):
    points = [(-0.001, 0.0), (0.0004, 0.0), (0.0004 - gap, 1.8), (0.001, 1.8)]
    assert threshold(points, 1.8) == pytest.approx(0.0004 - gap / 2, abs=1e-9)


def test_threshold_fails_on_an_overlap_over_the_tolerance():
    with pytest.raises(OffsetError):
        threshold([(-0.001, 0.0), (0.0004, 0.0), (0.00019, 1.8), (0.001, 1.8)], 1.8)


def test_crossing_log_names_both_temperatures():
    result = rows("offset_crossing.log")
    assert (result["calibration_temp_c"], result["search_temp_c"]) == (0, 70)
    assert result["trimmed_mv"] == rows("offset_run.log")["trimmed_mv"]


def test_plain_log_names_no_temperature():
    assert "search_temp_c" not in rows("offset_run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OffsetError):
        read_log(tmp_path / "run.log")


def test_log_without_searches_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset_ready 1.8 1.8\noffset_done\n")
    with pytest.raises(OffsetError):
        figures(read_log(path))
