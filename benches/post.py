#!/usr/bin/env python3
"""Figures of the whole-circuit benches from their waveforms, and the detector's offset in duty."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from hoimux import detector, duty, junction, logic, spectrum  # noqa: E402
from hoimux.waveform import WaveformError, load  # noqa: E402

UNTRIMMED = (4.0e-9, 7.2e-9)
TRIMMED = (21.8e-9, 25.0e-9)
RELEASE = 4.2e-9
TONE_BINS = {"whole": 3, "image": 47}
IMAGE_BIN = 17

# Take the complex image at one output delay in every run, so that the ratios of two records or
# runs can be subtracted. The best-SINAD search picks a delay per record and turns the ratio with it.
# 6 ps lies between the best delays of the two records of the nominal typical image run (4 ps
# trimmed, 7 ps untrimmed), where the trimmed SINAD is within 0.1 dB of its best and the image
# changes least with the delay.
RATIO_DELAY = 6e-12
SUPPLIES = (("v(vcc)", "i(vvcc)"), ("v(vdd)", "i(vvdd)"))


def record(wave, window, tone_bin, rising):
    """Slot samples of one record at the best output delay."""
    start, stop = window
    origin = spectrum.grid_origin(rising[(rising >= start) & (rising <= stop)])
    output = wave["v(outp)"] - wave["v(outn)"]
    delay, sinad, samples = spectrum.best_delay(wave.time, output, origin, start, tone_bin)
    return delay, sinad, samples


def locked_ratio(wave, window, tone_bin, rising):
    """Image over the conjugate tone of one record at the fixed output delay."""
    start, stop = window
    origin = spectrum.grid_origin(rising[(rising >= start) & (rising <= stop)])
    output = wave["v(outp)"] - wave["v(outn)"]
    samples = spectrum.locked_samples(wave.time, output, origin, start, RATIO_DELAY)
    return spectrum.image_ratio(samples, tone_bin, IMAGE_BIN)


def measure(bench, folder):
    wave = load(folder / f"{bench}.txt", required=["v(outp)", "v(outn)", "v(xdut.clk_selp)", "v(xdut.clk_seln)",
                                                   "v(cal_clk)", "v(done)", "v(vdd)"])
    wave.covers(UNTRIMMED[0], TRIMMED[1] + 2 * spectrum.SLOT)
    tone = TONE_BINS[bench]

    # Find clock crossings at the quad
    rising, falling = duty.crossings(wave.time, wave["v(xdut.clk_selp)"] - wave["v(xdut.clk_seln)"])
    figures = {}
    for suffix, window in (("_uncal", UNTRIMMED), ("", TRIMMED)):
        delay, sinad, samples = record(wave, window, tone, rising)
        figures[f"duty{suffix}_signed_pct"] = duty.duty_pct(rising, falling, *window) - 50.0
        figures[f"output_delay{suffix}_ps"] = delay * 1e12
        if bench == "whole":
            figures[f"enob_937m{suffix}"] = spectrum.enob(sinad)
            figures[f"swing{suffix}_mvppd"] = 2e3 * spectrum.amplitude(samples, tone)
        else:
            figures[f"image_rejection{suffix}_db"] = spectrum.rejection_db(samples, tone, IMAGE_BIN)
            figures[f"sinad{suffix}_db"] = sinad
            ratio = locked_ratio(wave, window, tone, rising)
            figures[f"image_ratio{suffix}_re_pct"] = 100 * ratio.real
            figures[f"image_ratio{suffix}_im_pct"] = 100 * ratio.imag

    if bench == "image":
        figures["image_ratio_delay_ps"] = RATIO_DELAY * 1e12

    # Duty residual and settling after reset release
    figures["duty_residual_pct"] = abs(figures["duty_signed_pct"])
    figures["duty_uncal_pct"] = abs(figures["duty_uncal_signed_pct"])
    figures["cal_settle_ns"] = duty.settling_ns(rising, falling, RELEASE, TRIMMED[1], 50.0 + figures["duty_signed_pct"])

    # Read the trim code and the latest trim edge after a falling edge of cal_clk
    threshold = wave["v(vdd)"][-1] / 2
    bits = [wave[f"v(trim{bit})"] for bit in range(5, -1, -1)]
    figures["trim_code_uncal"] = logic.code_at(wave.time, bits, threshold, UNTRIMMED[1])
    figures["trim_code"] = logic.code_at(wave.time, bits, threshold, TRIMMED[1])
    figures["cal_done"] = int(np.interp(TRIMMED[0], wave.time, wave["v(done)"]) > threshold)
    figures["clock_to_trim_ns"] = logic.clock_to_output_ns(wave.time, wave["v(cal_clk)"], bits, threshold, RELEASE,
                                                           falling=True)

    # Average supply power over the trimmed record
    if bench == "whole":
        inside = (wave.time >= TRIMMED[0]) & (wave.time <= TRIMMED[1])
        total = np.zeros(inside.sum())
        for voltage, current in SUPPLIES:
            total += -wave[voltage][inside] * wave[current][inside]
        figures["power_mw"] = 1e3 * np.trapezoid(total, wave.time[inside]) / (wave.time[inside][-1] - wave.time[inside][0])

        # Worst junction of each level, from the lines that the deck printed
        log = folder / "run.log"
        if not log.is_file():
            raise WaveformError(f"{log}: no run log with junction lines")
        for name, (value, device) in junction.extremes(junction.parse(log.read_text().splitlines())).items():
            figures[f"junction_{name}_max_v"] = value
            print(f"worst {name}: {value:.3f} V at {device}", file=sys.stderr)
    return figures


def measure_budget(folder):
    """Image and duty at the reset code, with the image as a complex ratio to the tone."""
    wave = load(folder / "budget.txt", required=["v(outp)", "v(outn)", "v(xdut.clk_selp)", "v(xdut.clk_seln)"])
    wave.covers(UNTRIMMED[0], UNTRIMMED[1] + 2 * spectrum.SLOT)
    tone = TONE_BINS["image"]
    rising, falling = duty.crossings(wave.time, wave["v(xdut.clk_selp)"] - wave["v(xdut.clk_seln)"])
    delay, sinad, samples = record(wave, UNTRIMMED, tone, rising)
    ratio = spectrum.image_ratio(samples, tone, IMAGE_BIN)
    return {
        "image_rejection_db": spectrum.rejection_db(samples, tone, IMAGE_BIN),
        "image_ratio_re_pct": 100 * ratio.real,
        "image_ratio_im_pct": 100 * ratio.imag,
        "duty_signed_pct": duty.duty_pct(rising, falling, *UNTRIMMED) - 50.0,
        "output_delay_ps": delay * 1e12,
    }


def measure_detector(folder, corner):
    """Trip point of the detector deck referred to duty with the clock chain's slope."""
    log = folder / "run.log"
    if not log.is_file():
        raise detector.DetectorError(f"{log}: no run log of the detector deck")
    trip = detector.trip_mv(log.read_text())
    return {"duty_per_mv_pct": detector.chain_slope(corner), "offset_pct": detector.offset_pct(trip, corner)}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in (*TONE_BINS, "budget", "detector"):
        sys.exit("usage: post.py whole|image|budget|detector")
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {bench} in {folder}", file=sys.stderr)
    try:
        if bench == "detector":
            figures = measure_detector(folder, os.environ.get("SIGNOFF_CORNER", ""))
        elif bench == "budget":
            figures = measure_budget(folder)
        else:
            figures = measure(bench, folder)
    except (WaveformError, detector.DetectorError) as error:
        sys.exit(f"post.py {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
