#!/usr/bin/env python3
"""Collect the whole-circuit mismatch runs of make mismatch into doc/mismatch.rst."""

import cmath
import math
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("image_rejection_db", "image_rejection_uncal_db", "duty_signed_pct", "duty_uncal_signed_pct",
           "trim_code", "cal_settle_ns", "image_ratio_re_pct", "image_ratio_im_pct", "image_ratio_uncal_re_pct",
           "image_ratio_uncal_im_pct", "image_ratio_delay_ps")
TARGET_DB = 34.0
MIN_DUTY_STEP_PCT = 0.1
LINE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+|inf|nan)\s*$")


def wrap(paragraph):
    return textwrap.wrap(paragraph, width=100, break_long_words=False, break_on_hyphens=False)


def read_sample(folder):
    """Figures that one sample's deck and post script printed."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            sys.exit(f"{path}: missing")
        for line in path.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        sys.exit(f"{folder}: no {', '.join(missing)}")
    return values


def samples(folder, count):
    """Figures of samples 1 to `count` below one signoff sim folder, in sample order."""
    runs = {}
    for run in folder.glob("spec/image/*sample_*"):
        runs[int(re.search(r"sample_(\d+)", run.name).group(1))] = run
    missing = [number for number in range(1, count + 1) if number not in runs]
    if missing:
        sys.exit(f"{folder}: no run of sample {missing[0]}")
    return [(number, read_sample(runs[number])) for number in range(1, count + 1)]


def nominal(folder):
    """Figures of the run without mismatch that signoff sim makes beside the samples."""
    runs = [run for run in folder.glob("spec/image/*") if run.is_dir() and "sample_" not in run.name]
    if len(runs) != 1:
        sys.exit(f"{folder}: {len(runs)} runs without mismatch, expected one")
    return read_sample(runs[0])


def image_statistic(rejections_db):
    """Rejection of the image amplitude at its mean plus 3 sigma over the samples."""
    amplitudes = [10 ** (-value / 20) for value in rejections_db]
    mean = sum(amplitudes) / len(amplitudes)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in amplitudes) / (len(amplitudes) - 1))
    return -20 * math.log10(mean + 3 * sigma)


def ratio(values, suffix=""):
    return complex(values[f"image_ratio{suffix}_re_pct"], values[f"image_ratio{suffix}_im_pct"])


def split(values):
    """Trimmed image along the sample's own duty vector and across it, or None without a vector.

    The two records differ only by the trim code, so their difference scales the image with the
    clock's duty. The blind error shows in both records alike and drops out of the difference.
    """
    step = values["duty_uncal_signed_pct"] - values["duty_signed_pct"]
    if abs(step) < MIN_DUTY_STEP_PCT:
        return None
    vector = (ratio(values, "_uncal") - ratio(values)) / step
    turned = ratio(values) * vector.conjugate() / abs(vector)
    along, across = turned.real, turned.imag
    seen = abs(vector) * values["duty_signed_pct"]
    return {"vector": vector, "total": abs(ratio(values)), "along": along, "across": across,
            "seen": seen, "unseen": along - seen}


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values) / len(values))


def table(offset_mv, rows, netlist):
    lines = [f".. list-table:: Clock offset {offset_mv:+.0f} mV, typical corner, {netlist}",
             "   :header-rows: 1", "",
             "   * - Sample", "     - Image, dB", "     - Untrimmed image, dB", "     - Residual duty, %",
             "     - Untrimmed duty, %", "     - Trim code", "     - Settled, ns", "     - Image target"]
    for number, values in rows:
        lines += run_row(number, values, "met" if values["image_rejection_db"] >= TARGET_DB else "missed")
    return lines


def run_row(label, values, verdict):
    """One run's figures as a row of a list table."""
    return [f"   * - {label}",
            f"     - {values['image_rejection_db']:.1f}",
            f"     - {values['image_rejection_uncal_db']:.1f}",
            f"     - {values['duty_signed_pct']:+.3f}",
            f"     - {values['duty_uncal_signed_pct']:+.3f}",
            f"     - {values['trim_code']:.0f}",
            f"     - {values['cal_settle_ns']:.1f}",
            f"     - {verdict}"]


def split_table(offset_mv, rows, netlist, delay_ps):
    """Split of each run's trimmed image, one table for one clock offset."""
    lines = [f".. list-table:: Trimmed image at {delay_ps:.0f} ps, clock offset {offset_mv:+.0f} mV, typical corner, "
             f"{netlist}, % of the tone",
             "   :header-rows: 1", "",
             "   * - Sample", "     - Duty vector, % per % of duty", "     - Image", "     - Duty part",
             "     - Blind part", "     - Clock's duty times the vector",
             "     - Blind error along the vector"]
    for number, values in rows:
        parts = split(values)
        if parts is None:
            step = values["duty_uncal_signed_pct"] - values["duty_signed_pct"]
            lines += [f"   * - {number}", f"     - none, the duties differ by {step:+.3f}%",
                      f"     - {abs(ratio(values)):.3f}", "     -", "     -", "     -", "     -"]
            continue
        vector = parts["vector"]
        lines += [f"   * - {number}",
                  f"     - {abs(vector):.2f} at {math.degrees(cmath.phase(vector)):+.0f} degrees",
                  f"     - {parts['total']:.3f}",
                  f"     - {parts['along']:+.3f}",
                  f"     - {parts['across']:+.3f}",
                  f"     - {parts['seen']:+.3f}",
                  f"     - {parts['unseen']:+.3f}"]
    return lines


def main():
    if len(sys.argv) < 5 or len(sys.argv) % 2 == 0:
        sys.exit("usage: mismatch.py NETLIST SAMPLES OFFSET_MV FOLDER [OFFSET_MV FOLDER ...]")
    netlist, count = sys.argv[1], int(sys.argv[2])
    runs = [(float(sys.argv[i]), Path(sys.argv[i + 1])) for i in range(3, len(sys.argv), 2)]
    commands = " and ".join(f"``signoff sim signoff/hoimux.toml image --corner typical --samples {count} "
                            f"--at clock_offset={offset_mv / 1000:g}``" for offset_mv, _ in runs)
    intro = (f"This file is written by ``benches/mismatch.py`` from the runs that ``make mismatch`` starts, {commands}: "
             f"the ``image`` testbench over the first {count} fixed-seed mismatch samples of the whole circuit at the "
             f"typical corner, with the {netlist}. Each sample calibrates itself from the reset release at 4.2 ns, "
             "with the routed delays of the logic. The untrimmed figures are taken from 4.0 to 7.2 ns, before the "
             "code first moves and before the circuit has settled after its 1 ns supply ramp, and the trimmed "
             "figures from 21.8 to 25.0 ns. The design target is an image "
             f"amplitude, at its mean plus 3 sigma over the samples, at least {TARGET_DB:.0f} dB below the tone. A "
             "sample that misses the specification's 34 dB is listed as missed.")
    text = ["Whole circuit over mismatch", "===========================", "", *wrap(intro), ""]
    summary = ["", ".. list-table:: Summary", "   :header-rows: 1", "",
               "   * - Clock offset", "     - Samples", "     - Missed 34 dB", "     - Worst image, dB",
               "     - Image at mean + 3 sigma, dB", "     - Untrimmed, mean + 3 sigma, dB", "     - Target"]
    splits = ["", ".. list-table:: Split of the trimmed image, RMS over the samples with a duty vector, % of the tone",
              "   :header-rows: 1", "",
              "   * - Clock offset", "     - Samples with a vector", "     - Without a vector", "     - Image",
              "     - Duty part", "     - Blind part", "     - Blind error along the vector"]
    split_text = []
    delays = set()
    for offset_mv, folder in runs:
        print(f"mismatch: reading {folder}", file=sys.stderr)
        rows = samples(folder, count)
        delays.update(values["image_ratio_delay_ps"] for _, values in rows)
        if len(delays) != 1:
            sys.exit(f"mismatch: the runs take the complex image at different delays, {sorted(delays)} ps")
        text += table(offset_mv, rows, netlist) + [""]

        # Split each trimmed image along its own duty vector
        reference = nominal(folder)
        delays.add(reference["image_ratio_delay_ps"])
        if len(delays) != 1:
            sys.exit(f"mismatch: the nominal run takes the complex image at another delay, {sorted(delays)} ps")
        delay_ps = next(iter(delays))
        split_text += split_table(offset_mv, [("nominal", reference)] + rows, netlist, delay_ps) + [""]
        parts = {number: split(values) for number, values in rows}
        kept = [value for value in parts.values() if value is not None]
        dropped = [str(number) for number, value in parts.items() if value is None]
        if not kept:
            sys.exit(f"mismatch: no sample at {offset_mv:+.0f} mV moves the duty by {MIN_DUTY_STEP_PCT}% or more")
        splits += [f"   * - {offset_mv:+.0f} mV", f"     - {len(kept)}",
                   f"     - {', '.join(dropped) if dropped else 'none'}",
                   f"     - {rms([value['total'] for value in kept]):.3f}",
                   f"     - {rms([value['along'] for value in kept]):.3f}",
                   f"     - {rms([value['across'] for value in kept]):.3f}",
                   f"     - {rms([value['unseen'] for value in kept]):.3f}"]
        for name in ("along", "across", "unseen"):
            print(f"mismatch: {offset_mv:+.0f} mV, RMS {name} {rms([value[name] for value in kept]):.3f}%",
                  file=sys.stderr)
        trimmed = [values["image_rejection_db"] for _, values in rows]
        untrimmed = [values["image_rejection_uncal_db"] for _, values in rows]
        statistic = image_statistic(trimmed)
        summary += [f"   * - {offset_mv:+.0f} mV", f"     - {len(rows)}",
                    f"     - {sum(value < TARGET_DB for value in trimmed)}", f"     - {min(trimmed):.1f}",
                    f"     - {statistic:.1f}", f"     - {image_statistic(untrimmed):.1f}",
                    f"     - {'met' if statistic >= TARGET_DB else 'missed'}"]
    method = ("Each run also gives its trimmed and untrimmed image as a complex ratio to the tone, at a fixed "
              f"output delay of {delay_ps:.0f} ps, so that the ratios of the two records can be subtracted. The two "
              "records of a sample differ only by the trim code, so their difference over the difference of their "
              "duties is the sample's own duty vector, the image per 1% of duty. The trimmed image is split into its "
              "component along that vector (the duty part) and the rest across it (the blind part). The duty part "
              "holds the clock's own duty error, which is the vector times the trimmed duty, and the blind error "
              "along the vector, which acts as a duty error that the detector does not see. A sample whose two "
              f"duties differ by less than {MIN_DUTY_STEP_PCT}% of duty gives no vector and is listed without a "
              "split. The first row of each table is the circuit without mismatch, which the RMS figures leave out.")
    split_intro = ["Split of the trimmed image", "--------------------------", "", *wrap(method), ""]
    output = ROOT / "doc" / "mismatch.rst"
    output.write_text("\n".join(text + summary + [""] + split_intro + split_text + splits) + "\n")
    print(f"mismatch: wrote {output.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
