import numpy as np
import pytest

from hoimux import duty
from hoimux.waveform import WaveformError

print("duty tests: zero crossings and settling")

PERIOD = 50e-12


def sine_clock(duty_pct, stop=5e-9, step=0.1e-12, ripple=0.0):
    time = np.arange(0.0, stop, step)
    offset = np.sin(np.pi * (duty_pct / 100 - 0.5))
    clock = 0.2 * (np.sin(2 * np.pi * time / PERIOD) + offset)
    clock += ripple * np.sin(2 * np.pi * time / 0.7e-12)
    return time, clock


@pytest.mark.parametrize("target", [50.0, 51.6, 48.4, 50.3])
def test_duty_of_offset_sine(target):
    time, clock = sine_clock(target)
    rising, falling = duty.crossings(time, clock)
    measured = duty.duty_pct(rising, falling, 1e-9, 4e-9)
    print(f"duty {target}%: measured {measured:.4f}%")
    assert measured == pytest.approx(target, abs=0.01)


def test_inverted_clock_gives_the_complement():
    time, clock = sine_clock(51.6)
    rising, falling = duty.crossings(time, -clock)
    assert duty.duty_pct(rising, falling, 1e-9, 4e-9) == pytest.approx(48.4, abs=0.01)


def test_ripple_near_zero_is_ignored():
    time, clock = sine_clock(51.0, ripple=2e-3)
    rising, falling = duty.crossings(time, clock)
    assert np.diff(rising).min() > 0.8 * PERIOD
    assert duty.duty_pct(rising, falling, 1e-9, 4e-9) == pytest.approx(51.0, abs=0.05)


def edges_with_step(before_pct, after_pct, step_time, stop):
    rising = np.arange(0.0, stop, PERIOD)
    high = np.where(rising < step_time, before_pct, after_pct) / 100 * PERIOD
    return rising, rising + high


def test_settling_after_a_duty_step():
    rising, falling = edges_with_step(51.5, 50.05, 12e-9, 32e-9)
    settle = duty.settling_ns(rising, falling, 8e-9, 31.2e-9, final_pct=50.05)
    # A 32-period window stays outside 0.1% while it holds 3 or more early periods
    expected = (12e-9 + 29 * PERIOD - 8e-9) * 1e9
    print(f"settling {settle:.3f} ns, expected {expected:.3f} ns")
    assert settle == pytest.approx(expected, abs=0.01)


def test_settling_of_a_later_step_is_longer():
    early = duty.settling_ns(*edges_with_step(51.5, 50.0, 12e-9, 32e-9), 8e-9, 31.2e-9, 50.0)
    late = duty.settling_ns(*edges_with_step(51.5, 50.0, 20e-9, 32e-9), 8e-9, 31.2e-9, 50.0)
    assert late == pytest.approx(early + 8.0, abs=0.01)


def test_settling_of_an_unsettled_record_reaches_its_end():
    rising, falling = edges_with_step(51.5, 51.5, 0, 32e-9)
    settle = duty.settling_ns(rising, falling, 8e-9, 31.2e-9, final_pct=50.0)
    assert settle > 23.0


def test_missing_falling_edge_fails():
    rising = np.arange(0.0, 2e-9, PERIOD)
    falling = np.delete(rising + 25e-12, 10)
    with pytest.raises(WaveformError):
        duty.duty_pct(rising, falling, 0.0, 2e-9)


def test_window_without_clock_fails():
    with pytest.raises(WaveformError):
        duty.duty_pct(np.array([1e-9]), np.array([1.02e-9]), 0.0, 2e-9)
