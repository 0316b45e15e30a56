import numpy as np
import pytest

from hoimux import duty, spectrum
from hoimux.waveform import WaveformError
from synthetic import SLOT, codes, interleaved

print("locked-grid tests: slot samples at a fixed output delay after the rising clock crossing")


def shown(samples, duty_error):
    """Slot means of an output that lags the clock by exactly the grid delay.

    A long high time puts the even sample into the start of the odd slot after
    it, and a short one the odd sample into the end of the even slot before it.
    """
    share = 2 * abs(duty_error)
    result = samples.copy()
    if duty_error > 0:
        result[1::2] = (1 - share) * samples[1::2] + share * samples[0::2]
    else:
        result[0::2] = (1 - share) * samples[0::2] + share * samples[1::2]
    return result


def origin_of(time, clock):
    rising, _ = duty.crossings(time, clock)
    return spectrum.grid_origin(rising)


@pytest.mark.parametrize("duty_value", [0.51, 0.49])
def test_fixed_delay_gives_the_known_image(duty_value):
    samples = codes(47)
    time, output, clock = interleaved(samples, duty=duty_value, start=100e-12, delay=6e-12)
    measured = spectrum.locked_samples(time, output, origin_of(time, clock), 100e-12, 6e-12)
    ratio = spectrum.image_ratio(measured, 47, 17)
    expected = spectrum.image_ratio(shown(samples, duty_value - 0.5), 47, 17)
    print(f"duty {100 * duty_value:.0f}%: image ratio {100 * ratio:.4f}%, expected {100 * expected:.4f}%")
    assert np.allclose(measured, shown(samples, duty_value - 0.5), atol=2e-5)
    assert ratio == pytest.approx(expected, abs=1e-5)


def test_grid_opens_on_the_rising_crossing_whatever_the_record_start():
    samples = codes(47)
    time, output, clock = interleaved(samples, duty=0.51, start=100e-12, delay=6e-12)
    origin = origin_of(time, clock)
    late = spectrum.locked_samples(time, output, origin, 100e-12, 6e-12)
    early = spectrum.locked_samples(time, output, origin, 60e-12, 6e-12)
    assert np.allclose(early, late, atol=1e-9)

    # A grid one slot later swaps even and odd slots and turns the image ratio over
    swapped = spectrum.slot_means(time, output, 100e-12 + SLOT + 6e-12)
    ratio = spectrum.image_ratio(late, 47, 17)
    assert spectrum.image_ratio(swapped, 47, 17) == pytest.approx(-ratio, abs=1e-6)


@pytest.mark.parametrize("delay", [-1e-12, 50e-12, 80e-12])
def test_delay_outside_one_period_fails(delay):
    time, output, clock = interleaved(codes(47), start=100e-12)
    with pytest.raises(WaveformError):
        spectrum.locked_samples(time, output, origin_of(time, clock), 100e-12, delay)


def test_short_record_fails():
    time, output, clock = interleaved(codes(47), start=100e-12, repeats=1)
    with pytest.raises(WaveformError):
        spectrum.locked_samples(time, output, origin_of(time, clock), 1e-9, 6e-12)
