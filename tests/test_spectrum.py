import numpy as np
import pytest

from hoimux import duty, spectrum
from hoimux.waveform import WaveformError
from synthetic import SLOT, codes, interleaved

print("spectrum tests: slot-averaged coherent 128-point spectra")


def measure(time, output, clock, start, delay=0.0):
    rising, _ = duty.crossings(time, clock)
    origin = spectrum.grid_origin(rising)
    first = origin + np.ceil((start - origin) / SLOT) * SLOT
    return spectrum.slot_means(time, output, first + delay)


def expected_image_db(samples, duty_error):
    """Image rejection from the sample arithmetic alone.

    With the grid on the rising crossings, a long high time puts the even
    sample into the start of the odd slot after it, and a short one puts
    the odd sample into the end of the even slot before it.
    """
    share = 2 * abs(duty_error)
    shown = samples.copy()
    if duty_error > 0:
        shown[1::2] = (1 - share) * samples[1::2] + share * samples[0::2]
    else:
        shown[0::2] = (1 - share) * samples[0::2] + share * samples[1::2]
    return spectrum.rejection_db(shown, 47, 17)


def test_clean_tone_gives_eight_bits():
    samples = codes(3)
    time, output, clock = interleaved(samples, start=100e-12)
    measured = measure(time, output, clock, start=100e-12)
    assert np.allclose(measured, samples, atol=5e-4)
    bits = spectrum.enob(spectrum.sinad_db(measured, 3))
    print(f"clean 8-bit tone: {bits:.3f} bit")
    assert 7.7 < bits < 8.3


def test_half_amplitude_noise_is_seen():
    samples = codes(3)
    noisy = samples + 0.004 * np.sin(2 * np.pi * 11 * np.arange(128) / 128)
    assert spectrum.enob(spectrum.sinad_db(noisy, 3)) < spectrum.enob(spectrum.sinad_db(samples, 3)) - 0.5


@pytest.mark.parametrize("duty_pct, rejection_db", [(51.6, 30.7), (50.3, 45.2), (48.4, 30.7)])
def test_duty_error_shows_image(duty_pct, rejection_db):
    samples = codes(47)
    error = duty_pct / 100 - 0.5
    time, output, clock = interleaved(samples, duty=duty_pct / 100, start=100e-12)
    measured = measure(time, output, clock, start=100e-12)
    rejection = spectrum.rejection_db(measured, 47, 17)
    print(f"duty {duty_pct}%: image {rejection:.2f} dB below the tone")
    assert rejection == pytest.approx(expected_image_db(samples, error), abs=0.3)
    assert rejection == pytest.approx(rejection_db, abs=1.0)


def test_point_samples_would_miss_the_image():
    samples = codes(47)
    time, output, clock = interleaved(samples, duty=0.516, start=100e-12)
    centres = 100e-12 + SLOT * (np.arange(128) + 0.5)
    points = np.interp(centres, time, output)
    assert spectrum.rejection_db(points, 47, 17) > 60


def test_best_delay_finds_the_output_lag():
    # A duty error makes the grid phase matter: slots that straddle an output edge mix two samples
    samples = codes(47)
    time, output, clock = interleaved(samples, duty=0.51, start=100e-12, delay=7e-12)
    rising, _ = duty.crossings(time, clock)
    origin = spectrum.grid_origin(rising)
    forward = spectrum.best_delay(time, output, origin, 100e-12, 47)
    backward = spectrum.best_delay(time, output, origin, 100e-12, 47, delays=np.arange(24, -1, -1) * 1e-12)
    print(f"best output delay {forward[0] * 1e12:.0f} ps, {backward[0] * 1e12:.0f} ps in reverse order")
    assert forward[0] == backward[0]
    assert 7e-12 <= forward[0] <= 8e-12


def test_amplitude_of_full_scale_tone():
    samples = 0.25 * codes(3)
    assert spectrum.amplitude(samples, 3) == pytest.approx(0.25, rel=0.01)


def test_slots_outside_record_fail():
    samples = codes(3)
    time, output, _ = interleaved(samples, start=100e-12, repeats=1)
    with pytest.raises(WaveformError):
        spectrum.slot_means(time, output, time[-1] - 10 * SLOT)


def test_grid_refuses_a_wrong_clock():
    with pytest.raises(WaveformError):
        spectrum.grid_origin(np.array([0.0, 50e-12, 120e-12, 150e-12]))


def test_image_ratio_of_gain_mismatch():
    # A 2% gain step between even and odd samples is a (-1)^n modulation of 1%.
    n = np.arange(128)
    tone = np.cos(2 * np.pi * 47 * n / 128 + 0.3)
    gain = np.where(n % 2 == 0, 1.01, 0.99)
    ratio = spectrum.image_ratio(tone * gain, 47, 17)
    assert ratio == pytest.approx(0.01, abs=1e-9)


def test_image_ratio_sign_follows_the_larger_channel():
    n = np.arange(128)
    tone = np.sin(2 * np.pi * 47 * n / 128)
    low_even = spectrum.image_ratio(tone * np.where(n % 2 == 0, 0.98, 1.02), 47, 17)
    high_even = spectrum.image_ratio(tone * np.where(n % 2 == 0, 1.02, 0.98), 47, 17)
    assert low_even.real == pytest.approx(-0.02, abs=1e-9)
    assert high_even.real == pytest.approx(0.02, abs=1e-9)


def test_image_ratio_refuses_bins_that_are_no_image_pair():
    n = np.arange(128)
    with pytest.raises(WaveformError):
        spectrum.image_ratio(np.cos(2 * np.pi * 47 * n / 128), 47, 18)


def test_image_ratio_refuses_a_silent_tone():
    with pytest.raises(WaveformError):
        spectrum.image_ratio(np.zeros(128), 47, 17)
