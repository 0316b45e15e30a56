import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoimux import spectrum
from synthetic import codes, interleaved

print("post-processing tests: figures of the whole, image and detector benches")

POST = Path(__file__).resolve().parent.parent / "benches" / "post.py"


def write_run(folder, bench, tone_bin, duty, swing_v, delay=0.0):
    samples = codes(tone_bin) * swing_v / 2
    time, output, clock = interleaved(samples, duty=duty, start=50e-12, repeats=10, delay=delay, step=0.25e-12)
    with open(folder / f"{bench}.txt", "w") as handle:
        handle.write(" time v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln) v(vcc) i(vvcc) v(vdd) i(vvdd)"
                     " v(cal_clk) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)\n")
        # Calibration clock at 625 MHz, and code 100000 moving to 010110 0.12 ns after the falling edge at 9.2 ns
        cal_clock = np.where((time - 0.4e-9) % 1.6e-9 < 0.8e-9, 1.2, 0.0)
        moved = time > 9.32e-9
        bits = [np.where(moved, 0.0, 1.2), np.where(moved, 1.2, 0.0), np.zeros_like(time),
                np.where(moved, 1.2, 0.0), np.where(moved, 1.2, 0.0), np.zeros_like(time)]
        done = np.where(time > 20e-9, 1.2, 0.0)
        for row in zip(time, 3.0 + output / 2, 3.0 - output / 2, 2.3 + clock / 2, 2.3 - clock / 2,
                       cal_clock, done, *bits):
            values = [f"{value:.10e}" for value in row]
            handle.write(" ".join(values[:5]) + " 3.3 -0.1 1.2 -0.002 " + " ".join(values[5:]) + "\n")


def write_log(folder):
    (folder / "run.log").write_text("junction switch xdut.xcore.xq1 1.01 1.05 0.12\n"
                                    "junction highz xdut.xclkbuf.xqcf 0.87 1.03 0.31\n")


def run(folder, bench, corner="typical"):
    result = subprocess.run([sys.executable, str(POST), bench],
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_whole_figures(tmp_path):
    write_run(tmp_path, "whole", 3, 0.5, 0.5)
    write_log(tmp_path)
    code, figures, _ = run(tmp_path, "whole")
    print(figures)
    assert code == 0
    # The best output delay may average some quantization noise away, never add to it
    assert 7.7 < figures["enob_937m"] < 8.7
    assert figures["enob_937m"] >= figures["enob_937m_uncal"] - 0.3
    assert figures["swing_mvppd"] == pytest.approx(500, rel=0.01)
    assert figures["power_mw"] == pytest.approx(332.4, rel=1e-3)
    assert figures["duty_residual_pct"] < 0.01
    assert figures["trim_code_uncal"] == 32 and figures["trim_code"] == 22
    assert figures["cal_done"] == 1
    assert figures["clock_to_trim_ns"] == pytest.approx(0.12, abs=0.002)
    assert figures["junction_vbc_forward_max_v"] == 0.31
    assert figures["junction_vce_off_max_v"] == 1.05


def test_whole_without_junction_lines_fails(tmp_path):
    write_run(tmp_path, "whole", 3, 0.5, 0.5)
    code, figures, error = run(tmp_path, "whole")
    assert code != 0 and not figures
    assert "run log" in error


def test_image_figures(tmp_path):
    write_run(tmp_path, "image", 47, 0.503, 0.5)
    code, figures, _ = run(tmp_path, "image")
    print(figures)
    assert code == 0
    assert figures["duty_residual_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(44.9, abs=1.0)
    assert figures["cal_settle_ns"] == pytest.approx(1.6, abs=0.05)


def test_image_ratio_at_the_fixed_delay(tmp_path):
    # An output that lags the clock by the fixed delay puts the slot grid exactly on the samples
    error = 0.003
    write_run(tmp_path, "image", 47, 0.5 + error, 0.5, delay=6e-12)
    code, figures, _ = run(tmp_path, "image")
    print(figures)
    assert code == 0
    assert figures["image_ratio_delay_ps"] == 6
    samples = codes(47)
    samples[1::2] = (1 - 2 * error) * samples[1::2] + 2 * error * samples[0::2]
    expected = 100 * spectrum.image_ratio(samples, 47, 17)
    for suffix in ("", "_uncal"):
        ratio = complex(figures[f"image_ratio{suffix}_re_pct"], figures[f"image_ratio{suffix}_im_pct"])
        assert ratio == pytest.approx(expected, abs=0.01)
    magnitude = np.hypot(figures["image_ratio_re_pct"], figures["image_ratio_im_pct"])
    assert -20 * np.log10(magnitude / 100) == pytest.approx(figures["image_rejection_db"], abs=0.2)


def test_image_ratio_turns_over_with_the_duty(tmp_path):
    long_high, short_high = tmp_path / "long", tmp_path / "short"
    long_high.mkdir()
    short_high.mkdir()
    write_run(long_high, "image", 47, 0.505, 0.5, delay=6e-12)
    write_run(short_high, "image", 47, 0.495, 0.5, delay=6e-12)
    _, long_figures, _ = run(long_high, "image")
    _, short_figures, _ = run(short_high, "image")
    assert long_figures["image_ratio_re_pct"] * short_figures["image_ratio_re_pct"] < 0


def test_missing_waveform_fails(tmp_path):
    code, figures, error = run(tmp_path, "whole")
    assert code != 0 and not figures
    assert "no such waveform file" in error


def test_truncated_waveform_fails(tmp_path):
    write_run(tmp_path, "image", 47, 0.5, 0.5)
    path = tmp_path / "image.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures, error = run(tmp_path, "image")
    assert code != 0 and not figures
    assert "spans" in error


def write_budget(folder, duty):
    samples = codes(47) * 0.25
    time, output, clock = interleaved(samples, duty=duty, start=50e-12, repeats=3, step=0.25e-12)
    with open(folder / "budget.txt", "w") as handle:
        handle.write(" time v(outp) v(outn) v(xdut.clk_selp) v(xdut.clk_seln)\n")
        for row in zip(time, 3.0 + output / 2, 3.0 - output / 2, 2.3 + clock / 2, 2.3 - clock / 2):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_budget_figures_follow_the_duty(tmp_path):
    long_high, short_high = tmp_path / "long", tmp_path / "short"
    long_high.mkdir()
    short_high.mkdir()
    write_budget(long_high, 0.51)
    write_budget(short_high, 0.49)
    code_long, long_figures, _ = run(long_high, "budget")
    code_short, short_figures, _ = run(short_high, "budget")
    print(long_figures, short_figures)
    assert code_long == 0 and code_short == 0
    assert long_figures["duty_signed_pct"] == pytest.approx(1.0, abs=0.01)
    assert short_figures["duty_signed_pct"] == pytest.approx(-1.0, abs=0.01)

    # A duty error is a (-1)^n modulation whose image ratio changes sign with the error
    assert long_figures["image_ratio_re_pct"] * short_figures["image_ratio_re_pct"] < 0
    magnitude = np.hypot(long_figures["image_ratio_re_pct"], long_figures["image_ratio_im_pct"])
    assert magnitude == pytest.approx(10 ** (-long_figures["image_rejection_db"] / 20) * 100, rel=1e-3)


def test_budget_without_clock_fails(tmp_path):
    write_budget(tmp_path, 0.5)
    path = tmp_path / "budget.txt"
    lines = path.read_text().splitlines()
    lines[0] = " time v(outp) v(outn) v(clkp) v(clkn)"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(tmp_path, "budget")
    assert code != 0 and not figures


def test_detector_offset_in_duty(tmp_path):
    (tmp_path / "run.log").write_text("voff 0 cmp 1.1\nsa_gate_max_v = 0.74\ntrip_mv = -1.5\n")
    code, figures, _ = run(tmp_path, "detector", "slow")
    assert code == 0
    assert figures == {"duty_per_mv_pct": 0.138, "offset_pct": pytest.approx(-0.207)}


def test_detector_without_trip_point_or_corner_fails(tmp_path):
    code, _, error = run(tmp_path, "detector")
    assert code != 0 and "no run log" in error
    (tmp_path / "run.log").write_text("trip point outside the bracket\n")
    assert run(tmp_path, "detector")[0] != 0
    (tmp_path / "run.log").write_text("trip_mv = 0.5\n")
    code, _, error = run(tmp_path, "detector", "fast_hot_low")
    assert code != 0 and "fast_hot_low" in error
