import numpy as np
import pytest

from hoimux import waveform
from hoimux.waveform import WaveformError

print("waveform tests: reading ngspice wrdata files")

GOOD = """ time              v(outp)           v(outn)
 0.0000000000e+00  3.0000000000e+00  3.1000000000e+00
 1.0000000000e-12  3.0100000000e+00  3.0900000000e+00
 1.0000000000e-12  3.0100000000e+00  3.0900000000e+00
 2.0000000000e-12  3.0200000000e+00  3.0800000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    wave = waveform.load(write(tmp_path, GOOD), required=["v(outp)", "v(outn)"])
    assert wave.time.size == 3
    assert np.allclose(wave["v(outp)"] - wave["v(outn)"], [-0.1, -0.08, -0.06])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        waveform.load(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        waveform.load(write(tmp_path, ""))


def test_truncated_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="fields"):
        waveform.load(write(tmp_path, GOOD + " 3.0e-12  3.03\n"))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(WaveformError, match="unreadable"):
        waveform.load(write(tmp_path, GOOD.replace("3.0200000000e+00", "3.02x0000000e+00")))


def test_nan_fails(tmp_path):
    with pytest.raises(WaveformError, match="not finite"):
        waveform.load(write(tmp_path, GOOD.replace("3.0200000000e+00", "nan")))


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveformError, match="header"):
        waveform.load(write(tmp_path, "\n".join(GOOD.splitlines()[1:])))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError, match="no column"):
        waveform.load(write(tmp_path, GOOD), required=["v(clk_selp)"])


def test_record_too_short_fails(tmp_path):
    wave = waveform.load(write(tmp_path, GOOD))
    with pytest.raises(WaveformError, match="spans"):
        wave.covers(0.0, 1e-9)


def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.window_mean(time, np.array([0.0, 1.0, 2.0]), 0.5, 1.5) == pytest.approx(1.0)
