import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402

print("model fit tests: odd transfer, poles, comparator sense, decision time, logic delays and printed figures")

HZ = np.geomspace(1e8, 40e9, 120)


def test_odd_fit_recovers_gain_and_odd_terms():
    emf = np.linspace(-0.8, 0.8, 161)
    current = 0.015 * (emf - 0.02 * emf ** 3 - 0.006 * emf ** 5) + 1e-4
    gain, cubic, fifth = model.odd_fit(emf, current)
    assert gain == pytest.approx(0.015, rel=1e-6)
    assert cubic / gain == pytest.approx(-0.02, rel=1e-4)
    assert fifth / gain == pytest.approx(-0.006, rel=1e-3)


def test_odd_fit_keeps_the_sign_of_an_inverting_path():
    emf = np.linspace(-0.8, 0.8, 81)
    gain, _, _ = model.odd_fit(emf, -0.37 * emf)
    assert gain == pytest.approx(-0.37, rel=1e-9)


def test_single_pole_time_constant():
    tau = 5.7e-12
    response = -25.0 / (1 + 2j * np.pi * HZ * tau)
    assert model.single_pole(HZ, response, 20e9) == pytest.approx(tau, rel=1e-3)


def test_single_pole_of_a_zero_is_negative():
    response = 1 + 2j * np.pi * HZ * 3e-12
    assert model.single_pole(HZ, response, 20e9) < 0


def test_real_poles_of_three_sections_largest_first():
    taus = (120e-12, 60e-12, 15e-12)
    hz = np.geomspace(1e7, 20e9, 140)
    response = -6.3 * np.ones_like(hz, dtype=complex)
    for tau in (60e-12, 15e-12, 120e-12):
        response = response / (1 + 2j * np.pi * hz * tau)
    gain, fitted, error = model.real_poles(hz, response, 5e9, 3)
    print(f"fitted gain {gain:.4f}, poles {[round(t * 1e12, 2) for t in fitted]} ps, error {error:.2e}")
    assert gain == pytest.approx(-6.3, rel=1e-3)
    assert fitted == pytest.approx(taus, rel=0.02)
    assert error < 1e-3


def test_comparator_sense_from_the_search():
    rising = "voff 0 cmp 1.12\nvoff -0.00375 cmp 4e-05\nvoff -0.001875 cmp 5e-05\n"
    falling = "voff 0 cmp 4e-05\nvoff -0.00375 cmp 1.1\nvoff -0.001875 cmp 1.1\n"
    assert model.comparator_sense(rising, 0.6) == 1.0
    assert model.comparator_sense(falling, 0.6) == -1.0


def test_comparator_sense_reads_a_slow_decision_as_the_deck_does():
    log = "voff 0 cmp 0.544\nvoff 0.00375 cmp 1.069\nvoff 0.001875 cmp 1.068\n"
    assert model.comparator_sense(log, 1.14 / 2) == 1.0


def test_comparator_sense_refuses_a_search_that_never_switched():
    with pytest.raises(model.ModelError):
        model.comparator_sense("voff 0 cmp 1.1\nvoff 0.003 cmp 1.1\nvoff 0.001 cmp 1.1\n", 0.6)
    with pytest.raises(model.ModelError):
        model.comparator_sense("no search here\n", 0.6)


def test_printed_figure_and_its_failures():
    log = "offset_pct = -0.0047\ntrip_rising_uv = -33.2\nbroken = abc\n"
    assert model.printed(log, "offset_pct", "detector") == pytest.approx(-0.0047)
    assert model.printed(log, "trip_rising_uv", "decision") == pytest.approx(-33.2)
    with pytest.raises(model.ModelError):
        model.printed(log, "sa_gate_max_v", "detector")
    with pytest.raises(model.ModelError):
        model.printed(log, "broken", "detector")


def test_table_refuses_missing_and_short_files(tmp_path):
    with pytest.raises(model.ModelError):
        model.table(tmp_path / "absent.txt", 3)
    path = tmp_path / "short.txt"
    path.write_text("frequency re im\n1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(model.ModelError):
        model.table(path, 5)
    path.write_text("frequency re im\n1 2 3\n4 nan 6\n7 8 9\n")
    with pytest.raises(model.ModelError):
        model.table(path, 3)


def test_circular_mean_across_the_period_end():
    assert model.circular_mean([49e-12, 1e-12], 50e-12) in (pytest.approx(0.0, abs=1e-15), pytest.approx(50e-12, abs=1e-15))
    assert model.circular_mean([10e-12, 12e-12], 50e-12) == pytest.approx(11e-12, abs=1e-15)


DECISION_LOG = """bisection rising, step 1: voff 0 V, o1 - o2 0.4 V
decision_large_ps = 473.966
decision_large_mid_ps = 334.439
decision_half_step_ps = 633.13
decision_half_step_mid_ps = 499.366
decision_near_null_ps = 765.919
decision_near_null_mid_ps = 633.281
decision_large_late_mid_ps = 402.912
decision_half_step_late_mid_ps = 565.201
decision_near_null_lost = 0
decision_near_null_late_mid_ps = 700.713
"""


def test_decision_time_from_the_three_inputs():
    fitted = model.decision_time(DECISION_LOG)
    print(f"decision {fitted['decision_delay_s'] * 1e12:.1f} ps, {fitted['decision_log_s'] * 1e12:.2f} ps per e-fold")
    assert fitted["decision_delay_s"] == pytest.approx(565.201e-12)
    assert fitted["decision_large_s"] == pytest.approx(402.912e-12)
    # A tenth of the input costs ln(10) slopes, taken in the earlier direction
    assert fitted["decision_log_s"] * np.log(10) == pytest.approx((633.281 - 499.366) * 1e-12)


def test_decision_time_refuses_failed_or_disordered_figures():
    with pytest.raises(model.ModelError):
        model.decision_time(DECISION_LOG.replace("decision_near_null_late_mid_ps = 700.713",
                                                 "decision_near_null_late_mid_ps = failed"))
    with pytest.raises(model.ModelError):
        model.decision_time(DECISION_LOG.replace("decision_near_null_late_mid_ps = 700.713\n", ""))
    with pytest.raises(model.ModelError):
        model.decision_time(DECISION_LOG.replace("700.713", "500.0"))
    with pytest.raises(model.ModelError):
        model.decision_time(DECISION_LOG.replace("402.912", "600.0"))
    with pytest.raises(model.ModelError):
        model.decision_time(DECISION_LOG.replace("633.281", "450.0"))


def test_missing_decision_deck_stops_the_model():
    with pytest.raises(model.ModelError, match="decision"):
        model.decision_deck_missing()


def test_logic_delays_by_corner():
    assert model.logic_delays(1.14) == model.LOGIC_DELAYS["slow"] == (1.15e-9, 0.45e-9)
    assert model.logic_delays(1.20) == model.LOGIC_DELAYS["typical"] == (0.75e-9, 0.30e-9)
    # The analog fast corner takes the typical corner's delays
    assert model.logic_delays(1.26) == model.LOGIC_DELAYS["typical"]
    for clock_to_trim, cmp_to_trim in model.LOGIC_DELAYS.values():
        assert 0 < cmp_to_trim < clock_to_trim < 1.6e-9
