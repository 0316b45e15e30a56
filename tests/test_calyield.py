import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calyield  # noqa: E402

print("calyield tests: settling of a duty trace, the detector sample logs, result lines and targets")

SAMPLES = 404


def test_settled_trace_reports_the_first_window():
    trace = np.full(SAMPLES, 50.02)
    assert calyield.settling_ns(trace) == pytest.approx(1.6)


def test_step_settles_one_window_after_it():
    trace = np.full(SAMPLES, 50.0)
    trace[:200] = 55.0
    # One sample of 55% moves a 32-sample average by 0.16%, so the last window outside the band
    # is the last one that holds sample 199, and it ends 31 samples later
    assert calyield.settling_ns(trace) == pytest.approx((199 + 31 + 1) * 0.05, abs=1e-9)


def test_small_step_counts_only_while_the_average_is_outside():
    trace = np.full(SAMPLES, 50.0)
    trace[:200] = 51.0
    # Four samples of 51% are needed to move the average by more than 0.1%
    assert calyield.settling_ns(trace) == pytest.approx((196 + 31 + 1) * 0.05, abs=1e-9)


def test_small_late_move_within_the_band_is_ignored():
    trace = np.full(SAMPLES, 50.0)
    trace[:300] = 50.05
    assert calyield.settling_ns(trace) == pytest.approx(1.6)


def test_late_move_beyond_the_band_counts_in_either_direction():
    for sign in (1.0, -1.0):
        trace = np.full(SAMPLES, 50.0)
        trace[:320] = 50.0 + sign * 0.3
        assert calyield.settling_ns(trace) > 16.0


def test_detector_offsets_are_read_from_each_sample(tmp_path):
    for index, value in enumerate((0.5, -0.3, 0.1), start=1):
        folder = tmp_path / f"slow_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"voff 0 cmp 1.1\nsa_gate_max_v = 1.1\ntrip_mv = {value}\n")
    offsets = calyield.detector_offsets(tmp_path, "slow")
    # 0.138% of duty per mV at the slow corner
    assert sorted(offsets) == pytest.approx([-0.0414, 0.0138, 0.069])


def test_missing_or_garbled_detector_samples_fail(tmp_path):
    with pytest.raises(SystemExit):
        calyield.detector_offsets(tmp_path, "fast")
    folder = tmp_path / "fast_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("trip point outside the bracket\n")
    with pytest.raises(SystemExit):
        calyield.detector_offsets(tmp_path, "fast")


def test_detector_samples_at_an_unmeasured_corner_fail(tmp_path):
    folder = tmp_path / "slow_hot_low_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("trip_mv = 0.5\n")
    with pytest.raises(SystemExit):
        calyield.detector_offsets(tmp_path, "slow_hot_low")


def result_line(trial, final, code=30, done=1, samples=SAMPLES):
    trace = " ".join(f"{value:.5f}" for value in np.full(samples, final))
    return f"{trial} {trace} code {code} done {done}"


def test_grid_covers_both_ends_in_half_millivolt_steps():
    grid = calyield.grid_offsets()
    assert grid[0] == pytest.approx(-0.015) and grid[-1] == pytest.approx(0.015)
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, 0.0005))
    assert np.any(np.isclose(grid, 0.007)) and np.any(np.isclose(grid, -0.007))


def test_result_lines_give_residual_and_code():
    clock, detector = np.array([0.01, -0.002]), np.array([0.0, 0.05])
    rows = calyield.parse_results("\n".join([result_line(1, 49.8, code=41), result_line(0, 50.1)]), clock, detector)
    by_trial = {row["trial"]: row for row in rows}
    assert by_trial[1]["residual_pct"] == pytest.approx(0.2)
    assert by_trial[1]["code"] == 41
    assert by_trial[0]["clock_offset_mv"] == pytest.approx(10.0)


def test_missing_or_garbled_result_lines_fail():
    clock, detector = np.zeros(2), np.zeros(2)
    with pytest.raises(calyield.CalyieldError):
        calyield.parse_results(result_line(0, 50.0), clock, detector)
    with pytest.raises(calyield.CalyieldError):
        calyield.parse_results(result_line(0, 50.0) + "\n1 49.9 50.0 code 3", clock, detector)
    with pytest.raises(calyield.CalyieldError):
        calyield.parse_results(result_line(0, 50.0) + "\n" + result_line(0, 50.0), clock, detector)


def rows_with(residuals, settle=15.0, done=1):
    return [{"trial": k, "clock_offset_mv": 0.5 * k, "detector_offset_pct": 0.0, "code": 30, "done": done,
             "residual_pct": value, "settle_ns": settle} for k, value in enumerate(residuals)]


def test_targets_hold_at_their_limits():
    figures = calyield.summary(rows_with([0.1, 0.25]), rows_with([0.3] * 997 + [0.7] * 3))
    assert figures["zero_met"] and figures["drawn_met"]
    assert figures["zero_worst_pct"] == pytest.approx(0.25)
    assert figures["beyond"] == 3 and figures["passing"] == 997


def test_targets_missed_by_residual_settling_or_an_unfinished_search():
    assert not calyield.summary(rows_with([0.26]), rows_with([0.1] * 1000))["zero_met"]
    assert not calyield.summary(rows_with([0.1]), rows_with([0.1] * 996 + [0.61] * 4))["drawn_met"]
    late = rows_with([0.1] * 1000)
    for row in late[:4]:
        row["settle_ns"] = 20.5
    figures = calyield.summary(rows_with([0.1]), late)
    assert figures["late"] == 4 and not figures["drawn_met"]
    unfinished = rows_with([0.1] * 1000)
    for row in unfinished[:4]:
        row["done"] = 0
    assert not calyield.summary(rows_with([0.1]), unfinished)["drawn_met"]
