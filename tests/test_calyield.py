import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calyield  # noqa: E402

print("calyield tests: settling of a duty trace and the detector sample logs")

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
    for index, value in enumerate((0.05, -0.03, 0.01), start=1):
        folder = tmp_path / f"slow_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"voff 0 cmp 1.1\noffset_pct = {value}\ndecision_ps = 560\n")
    offsets = calyield.detector_offsets(tmp_path, "slow")
    assert sorted(offsets) == pytest.approx([-0.03, 0.01, 0.05])


def test_missing_or_garbled_detector_samples_fail(tmp_path):
    with pytest.raises(SystemExit):
        calyield.detector_offsets(tmp_path, "fast")
    folder = tmp_path / "fast_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("trip point outside the bracket\n")
    with pytest.raises(SystemExit):
        calyield.detector_offsets(tmp_path, "fast")
