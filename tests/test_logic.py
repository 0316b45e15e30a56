import numpy as np
import pytest

from hoimux import logic
from hoimux.waveform import WaveformError

print("logic timing tests: clock-to-trim latency and codes")

STEP = 1e-12


def square(time, edges, high=1.2, edge=20e-12):
    """A CMOS signal that toggles at each of `edges`, starting low."""
    values = np.zeros_like(time)
    level = 0.0
    for start in edges:
        level = high - level
        ramp = np.clip((time - start) / edge, 0, 1)
        values = np.where(time >= start, values * (1 - ramp) + level * ramp, values)
    return values


def test_latency_takes_the_largest_delay_in_both_orders():
    time = np.arange(0, 10e-9, STEP)
    clock = square(time, np.arange(0.4e-9, 10e-9, 0.8e-9))
    fast = square(time, [2.0e-9 + 0.06e-9])
    slow = square(time, [3.6e-9 + 0.14e-9])
    first = logic.clock_to_output_ns(time, clock, [fast, slow], 0.6, after=1e-9)
    second = logic.clock_to_output_ns(time, clock, [slow, fast], 0.6, after=1e-9)
    print(f"latency {first:.4f} ns")
    assert first == second == pytest.approx(0.14, abs=0.002)


def test_latency_without_output_edge_fails():
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, np.arange(0.4e-9, 5e-9, 0.8e-9))
    with pytest.raises(WaveformError):
        logic.clock_to_output_ns(time, clock, [np.zeros_like(time)], 0.6)


def test_code_reads_highest_bit_first():
    time = np.arange(0, 1e-9, STEP)
    high, low = np.full_like(time, 1.2), np.zeros_like(time)
    assert logic.code_at(time, [high, low, low, low, low, high], 0.6, 0.5e-9) == 33
    assert logic.code_at(time, [low, low, low, low, high, low], 0.6, 0.5e-9) == 2


def test_code_of_a_bit_in_transition_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveformError):
        logic.code_at(time, [np.full_like(time, 0.6)], 0.6, 0.5e-9)
