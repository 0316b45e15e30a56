"""PAM-4 eyes of a waveform whose symbols are known."""

import numpy as np

from .waveform import WaveformError

LEVELS = 4


def prbs7(count, state=0x7F):
    """First `count` bits of the PRBS7 sequence x^7 + x^6 + 1."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def gray_symbols(bits):
    """Gray-coded PAM-4 symbols 0 to 3 from pairs of bits, most significant first."""
    bits = np.asarray(bits, dtype=int)
    if bits.size % 2:
        raise ValueError("odd number of bits for PAM-4")
    pairs = bits.reshape(-1, 2)
    gray = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    return np.array([gray[(int(high), int(low))] for high, low in pairs], dtype=int)


def samples_at(time, values, first_edge, count, period, phase):
    """The waveform at `phase` into each of `count` symbol periods from `first_edge`."""
    moments = first_edge + phase + period * np.arange(count)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise WaveformError(
            f"symbol samples {moments[0] * 1e9:.4f} to {moments[-1] * 1e9:.4f} ns lie outside the record")
    return np.interp(moments, time, values)


def openings(samples, symbols):
    """Height of each of the three eyes, negative where closed.

    An eye is the gap between the lowest sample of the upper symbol and the highest sample of
    the lower one.
    """
    samples = np.asarray(samples, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if samples.shape != symbols.shape:
        raise WaveformError(f"{samples.size} samples for {symbols.size} symbols")
    if not np.all(np.isfinite(samples)):
        raise WaveformError("a sample is not finite")
    if np.any((symbols < 0) | (symbols >= LEVELS)):
        raise WaveformError("a symbol is outside 0 to 3")
    heights = []
    for lower in range(LEVELS - 1):
        below = samples[symbols == lower]
        above = samples[symbols == lower + 1]
        if below.size == 0 or above.size == 0:
            raise WaveformError(f"symbol {lower} or {lower + 1} never occurs")
        heights.append(above.min() - below.max())
    return np.array(heights)


def best_eyes(time, values, symbols, first_edge, period, phases, shifts=(0,)):
    """Open eyes at the best sampling phase and symbol alignment: (open count, phase, shift, heights).

    The symbols of a periodic pattern are rolled by each shift against the samples. The choice
    with the most open eyes wins, and among those the one whose smallest eye is tallest.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("the waveform holds a value that is not finite")
    best = None
    for phase in phases:
        samples = samples_at(time, values, first_edge, symbols.size, period, phase)
        for shift in shifts:
            heights = openings(samples, np.roll(symbols, shift))
            score = (int(np.sum(heights > 0)), float(heights.min()))
            if best is None or score > best[0]:
                best = (score, float(phase), int(shift), heights)
    if best is None:
        raise WaveformError("no sampling phase or shift given")
    return best[0][0], best[1], best[2], best[3]
