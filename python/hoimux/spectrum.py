"""Coherent spectra of slot-averaged 40 GS/s samples."""

import numpy as np

from .waveform import WaveformError, integral

SLOT = 25e-12
CLOCK_PERIOD = 2 * SLOT
POINTS = 128


def grid_origin(rising, period=CLOCK_PERIOD):
    """Phase of the slot grid, fitted to the rising clock crossings."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2:
        raise WaveformError("fewer than two clock crossings to lock the slot grid")
    index = np.round((rising - rising[0]) / period)
    phases = rising - index * period
    if np.ptp(phases) > period / 4:
        raise WaveformError(f"clock crossings wander by {np.ptp(phases) * 1e12:.1f} ps, not a {1 / period / 1e9:.1f} GHz clock")
    return phases.mean()


def slot_means(time, values, first_edge, count=POINTS, slot=SLOT):
    """Mean of the waveform over each of `count` slots from `first_edge`."""
    edges = first_edge + slot * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError(
            f"slots {edges[0] * 1e9:.4f} to {edges[-1] * 1e9:.4f} ns lie outside the record "
            f"{time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
    cumulative = np.interp(edges, time, integral(time, values))
    return np.diff(cumulative) / slot


def power_spectrum(samples):
    """One-sided power of each bin from 0 to N/2."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    power[1:-1] *= 2
    if count % 2:
        power[-1] *= 2
    return power


def sinad_db(samples, signal_bin):
    """SINAD over bins 1 to N/2, the signal bin against all the others."""
    power = power_spectrum(samples)
    if not 1 <= signal_bin < power.size:
        raise WaveformError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise WaveformError("no signal in the signal bin")
    if rest <= 0:
        return float("inf")
    return 10 * np.log10(signal / rest)


def enob(sinad):
    return (sinad - 1.76) / 6.02


def rejection_db(samples, tone_bin, image_bin):
    """Power of the tone bin over the image bin, in dB."""
    power = power_spectrum(samples)
    if power[image_bin] <= 0:
        return float("inf")
    return 10 * np.log10(power[tone_bin] / power[image_bin])


def image_ratio(samples, tone_bin, image_bin):
    """Complex image over the conjugate tone, the error of a (-1)^n modulation of the signal."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples)
    if image_bin + tone_bin != samples.size // 2:
        raise WaveformError(f"bin {image_bin} is not the image of bin {tone_bin}")
    if spectrum[tone_bin] == 0:
        raise WaveformError("no signal in the tone bin")
    return spectrum[image_bin] / np.conj(spectrum[tone_bin])


def amplitude(samples, tone_bin):
    """Peak amplitude of the tone."""
    return np.sqrt(2 * power_spectrum(samples)[tone_bin])


def best_delay(time, values, origin, start, tone_bin, delays=np.arange(25) * 1e-12, slot=SLOT):
    """Slot samples at the output delay that gives the highest SINAD.

    The grid starts at the first slot edge at or after `start`; each delay
    shifts it later. Returns (delay, sinad_db, samples).
    """
    first = origin + np.ceil((start - origin) / slot) * slot
    best = None
    for delay in delays:
        samples = slot_means(time, values, first + delay)
        sinad = sinad_db(samples, tone_bin)
        if best is None or sinad > best[1]:
            best = (float(delay), sinad, samples)
    return best


def locked_samples(time, values, origin, start, delay, slot=SLOT, period=CLOCK_PERIOD):
    """Slot samples from the first rising clock crossing at or after `start`, shifted by `delay`.

    The grid opens on a whole clock period, so the even slots always hold the
    clock's high half. The grid of best_delay opens on a whole slot and may
    start half a period earlier, which swaps even and odd slots and turns the
    image ratio by 180 degrees.
    """
    if not 0 <= delay < period:
        raise WaveformError(f"output delay {delay * 1e12:.1f} ps is outside one clock period")
    first = origin + np.ceil((start - origin) / period) * period
    return slot_means(time, values, first + delay, slot=slot)
