import numpy as np
import pytest

from hoimux import eye
from hoimux.waveform import WaveformError

print("eye tests: PRBS7, Gray mapping and PAM-4 eye openings")

SYMBOL = 25e-12
STEP = 0.5e-12


def pam4_wave(symbols, spacing=0.2, rise=5e-12, polarity=1.0, squeeze_top=0.0):
    """Staircase of PAM-4 levels with linear edges, one symbol every 25 ps from 0."""
    levels = spacing * (np.asarray(symbols, dtype=float) - 1.5)
    levels = np.where(np.asarray(symbols) == 3, levels - squeeze_top, levels)
    time = np.arange(0.0, (len(symbols) + 1) * SYMBOL, STEP)
    index = np.minimum((time // SYMBOL).astype(int), len(symbols) - 1)
    previous = np.concatenate(([levels[0]], levels[:-1]))[index]
    into = time - index * SYMBOL
    ramp = np.clip(into / rise, 0.0, 1.0)
    return time, polarity * (previous + (levels[index] - previous) * ramp)


def symbols128():
    return eye.gray_symbols(eye.prbs7(256))


def test_prbs7_has_period_127_and_balanced_bits():
    bits = eye.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_gray_mapping_of_each_pair():
    assert list(eye.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]


def test_gray_mapping_refuses_odd_bits():
    with pytest.raises(ValueError):
        eye.gray_symbols([1, 0, 1])


def test_ideal_eye_has_three_open_eyes():
    symbols = symbols128()
    time, values = pam4_wave(symbols)
    count, phase, shift, heights = eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)
    print(f"ideal eye: {count} open, phase {phase * 1e12:.0f} ps, heights {heights}")
    assert count == 3
    assert shift == 0
    assert heights == pytest.approx([0.2, 0.2, 0.2], abs=1e-6)
    assert 5e-12 <= phase < 25e-12


def test_late_pattern_is_found_by_its_shift():
    symbols = symbols128()
    time, values = pam4_wave(np.roll(symbols, 5))
    count, _, shift, heights = eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12,
                                             shifts=range(symbols.size))
    assert count == 3
    assert shift == 5
    assert heights.min() == pytest.approx(0.2, abs=1e-6)


def test_inverted_output_closes_every_eye():
    symbols = symbols128()
    time, values = pam4_wave(symbols, polarity=-1.0)
    count, _, _, heights = eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)
    assert count == 0
    assert heights.max() < 0


def test_squeezed_top_level_closes_one_eye():
    symbols = symbols128()
    time, values = pam4_wave(symbols, squeeze_top=0.25)
    count, _, _, heights = eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)
    print(f"squeezed top level: {count} open, heights {heights}")
    assert count == 2
    assert heights[2] == pytest.approx(-0.05, abs=1e-6)


def test_slow_edges_close_the_eyes():
    symbols = symbols128()
    time, values = pam4_wave(symbols, rise=200e-12)
    count, _, _, _ = eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)
    assert count == 0


def test_garbled_sample_fails():
    symbols = symbols128()
    time, values = pam4_wave(symbols)
    values[len(values) // 2] = np.nan
    with pytest.raises(WaveformError):
        eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)


def test_symbol_outside_pam4_fails():
    symbols = symbols128()
    time, values = pam4_wave(symbols)
    wrong = symbols.copy()
    wrong[3] = 4
    with pytest.raises(WaveformError):
        eye.best_eyes(time, values, wrong, 0.0, SYMBOL, np.arange(25) * 1e-12)


def test_record_too_short_fails():
    symbols = symbols128()
    time, values = pam4_wave(symbols[:64])
    with pytest.raises(WaveformError):
        eye.best_eyes(time, values, symbols, 0.0, SYMBOL, np.arange(25) * 1e-12)


def test_missing_level_fails():
    symbols = symbols128()
    only_three = np.minimum(symbols, 2)
    time, values = pam4_wave(only_three)
    with pytest.raises(WaveformError):
        eye.best_eyes(time, values, only_three, 0.0, SYMBOL, np.arange(25) * 1e-12)
