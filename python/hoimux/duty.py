"""Clock duty cycle from differential zero crossings."""

import numpy as np

from .waveform import WaveformError


def crossings(time, values, hysteresis=5e-3):
    """Rising and falling zero crossings, interpolated linearly.

    A crossing counts only once the signal has gone from beyond one
    hysteresis level to beyond the other, so ripple near zero is ignored.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rising, falling = [], []
    state = 0
    last_zero = None
    for index in range(1, values.size):
        before, after = values[index - 1], values[index]

        # Note the latest zero crossing between the two levels
        if (before < 0) != (after < 0) and before != after:
            last_zero = time[index - 1] + (time[index] - time[index - 1]) * (-before) / (after - before)

        # Commit a crossing once the far level is reached
        if after > hysteresis and state <= 0:
            if state < 0 and last_zero is not None:
                rising.append(last_zero)
            state = 1
        elif after < -hysteresis and state >= 0:
            if state > 0 and last_zero is not None:
                falling.append(last_zero)
            state = -1
    return np.array(rising), np.array(falling)


def periods(rising, falling, start, stop):
    """Whole periods within [start, stop]: their rising edges, high times and lengths."""
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise WaveformError(f"fewer than two rising crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling crossings in the period at {first * 1e9:.4f} ns")
        high.append(inside[0] - first)
    return rising[:-1], np.array(high), np.diff(rising)


def duty_pct(rising, falling, start, stop):
    """Duty cycle in % over the whole periods within [start, stop]."""
    _, high, length = periods(rising, falling, start, stop)
    return 100.0 * high.sum() / length.sum()


def settling_ns(rising, falling, release, stop, final_pct, window=1.6e-9, band_pct=0.1):
    """Settling time after release, in ns.

    The duty is averaged over sliding windows of whole periods spanning
    `window`; the result is the end of the last window whose average lies
    more than `band_pct` from `final_pct`, counted from `release`. Where no
    window lies outside, the end of the first window is given, because the
    average can't resolve a shorter time.
    """
    edges, high, length = periods(rising, falling, release, stop)
    count = int(round(window / np.median(length)))
    if count < 1 or edges.size < count:
        raise WaveformError("record after release is shorter than one averaging window")
    high_sum = np.concatenate(([0.0], np.cumsum(high)))
    length_sum = np.concatenate(([0.0], np.cumsum(length)))
    ends = edges[count - 1:] + length[count - 1:]
    averages = 100.0 * (high_sum[count:] - high_sum[:-count]) / (length_sum[count:] - length_sum[:-count])
    outside = np.abs(averages - final_pct) > band_pct
    last = ends[outside][-1] if outside.any() else ends[0]
    return (last - release) * 1e9
