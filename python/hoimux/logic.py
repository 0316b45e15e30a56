"""Timing of the calibration logic's CMOS signals."""

import numpy as np

from . import duty
from .waveform import WaveformError


def edges(time, values, threshold):
    """All crossings of `threshold`, rising and falling, in time order."""
    rising, falling = duty.crossings(time, np.asarray(values) - threshold, hysteresis=0.1 * threshold)
    return np.sort(np.concatenate((rising, falling)))


def clock_to_output_ns(time, clock, outputs, threshold, after=0.0, falling=False):
    """Largest delay from a clock edge (rising, or falling if asked) to an output edge that follows it, in ns."""
    clock_rising, clock_falling = duty.crossings(time, np.asarray(clock) - threshold, hysteresis=0.1 * threshold)
    if falling:
        clock_rising = clock_falling
    worst = None
    for values in outputs:
        for edge in edges(time, values, threshold):
            if edge < after:
                continue
            earlier = clock_rising[clock_rising < edge]
            if earlier.size == 0:
                raise WaveformError(f"output edge at {edge * 1e9:.3f} ns has no clock edge before it")
            delay = edge - earlier[-1]
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise WaveformError("no output edge after the reset release")
    return worst * 1e9


def code_at(time, bits, threshold, when):
    """Binary code of the bits, highest first, at time `when`."""
    code = 0
    for values in bits:
        level = np.interp(when, time, values)
        if abs(level - threshold) < 0.25 * threshold:
            raise WaveformError(f"bit at {level:.3f} V is near its threshold at {when * 1e9:.3f} ns")
        code = 2 * code + int(level > threshold)
    return code
