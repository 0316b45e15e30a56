import re
import sys
from pathlib import Path

import numpy as np
import pytest

from hoimux import logic
from hoimux.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

print("logic timing tests: clock-to-trim latency, codes and the logic testbench's parameter set")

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


def loop_parameter_names():
    """Names that the model's calibration loop sets, in the order of its set_parameter task."""
    source = (ROOT / "model" / "hoimux_model.sv").read_text()
    loop = source[source.index("module hoimux_cal_loop"):]
    loop = loop[:loop.index("endmodule")]
    names = re.findall(r'^\s*"(\w+)":\s*begin index = (\d+);', loop, re.MULTILINE)
    count = int(re.search(r"localparam int PARAMETER_COUNT = (\d+);", loop).group(1))
    assert [int(index) for _, index in names] == list(range(count))
    return [name for name, _ in names]


def test_logic_parameters_name_every_loop_parameter_once():
    lines = (ROOT / "tests" / "cases" / "logic_parameters.txt").read_text().splitlines()
    names = [line.split()[0] for line in lines]
    for line in lines:
        assert len(line.split()) == 2
        float(line.split()[1])
    assert sorted(names) == sorted(loop_parameter_names())


def test_logic_parameters_take_the_slow_corners_logic_delays():
    values = dict(line.split() for line in (ROOT / "tests" / "cases" / "logic_parameters.txt").read_text().splitlines())
    clock_to_trim, cmp_to_trim = model.LOGIC_DELAYS["slow"]
    assert float(values["clock_to_trim_s"]) == pytest.approx(clock_to_trim, rel=1e-3)
    assert float(values["cmp_to_trim_s"]) == pytest.approx(cmp_to_trim, rel=1e-3)
    assert 0 < float(values["decision_large_s"]) <= float(values["decision_delay_s"])
    assert float(values["decision_log_s"]) > 0
