"""Synthetic multiplexer waveforms whose answers are known."""

import numpy as np

SLOT = 25e-12
STEP = 0.05e-12


def codes(tone_bin, count=128, bits=8, phase=0.3):
    """An 8-bit full-scale coherent tone, as signed codes over +/-1."""
    n = np.arange(count)
    levels = 2 ** bits
    ideal = np.sin(2 * np.pi * tone_bin * n / count + phase)
    return (np.round((ideal + 1) / 2 * (levels - 1)) / (levels - 1)) * 2 - 1


def interleaved(samples, duty=0.5, start=0.0, repeats=2, delay=0.0, pole_hz=None, step=STEP):
    """Output of an ideal 2:1 multiplexer and its clock.

    Even samples are shown while the clock is high, odd ones while it is
    low. The clock period is two slots and its high time is `duty` of the
    period, so a duty error moves every second slot edge. Returns time,
    output and differential clock; the output lags the clock by `delay`.
    """
    period = 2 * SLOT
    sequence = np.tile(samples, repeats)
    stop = start + sequence.size * SLOT + 2 * period
    time = np.arange(0.0, stop, step)

    # Add both sides of every output edge, so the record is exact between samples
    cycles = np.arange(-1, sequence.size // 2 + 3) * period + start + delay
    edges = np.concatenate((cycles, cycles + duty * period))
    edges = edges[(edges > 0) & (edges < stop)]
    time = np.unique(np.concatenate((time, edges - 1e-16, edges + 1e-16)))

    # Build the clock as a sine with the offset that gives the duty
    offset = np.sin(np.pi * (duty - 0.5))
    clock = 0.2 * (np.sin(2 * np.pi * (time - start) / period - np.arcsin(offset)) + offset)

    # Select the sample of each half period, from the clock crossings
    local = time - start - delay
    cycle = np.floor(local / period)
    high = (local - cycle * period) < duty * period
    index = (2 * cycle + np.where(high, 0, 1)).astype(int)
    output = np.where((index >= 0) & (index < sequence.size), sequence[np.clip(index, 0, sequence.size - 1)], 0.0)

    # Add a single output pole
    if pole_hz:
        alpha = 1 - np.exp(-2 * np.pi * pole_hz * step)
        filtered = np.empty_like(output)
        state = output[0]
        for k, value in enumerate(output):
            state += alpha * (value - state)
            filtered[k] = state
        output = filtered
    return time, output, clock
