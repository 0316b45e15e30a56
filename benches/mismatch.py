#!/usr/bin/env python3
"""Collect the whole-circuit mismatch runs of make mismatch into doc/mismatch.rst."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("image_rejection_db", "image_rejection_uncal_db", "duty_signed_pct", "duty_uncal_signed_pct",
           "trim_code", "cal_settle_ns")
TARGET_DB = 34.0
LINE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+|inf|nan)\s*$")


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


def image_statistic(rejections_db):
    """Rejection of the image amplitude at its mean plus 3 sigma over the samples."""
    amplitudes = [10 ** (-value / 20) for value in rejections_db]
    mean = sum(amplitudes) / len(amplitudes)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in amplitudes) / (len(amplitudes) - 1))
    return -20 * math.log10(mean + 3 * sigma)


def table(offset_mv, rows, netlist):
    lines = [f".. list-table:: Clock offset {offset_mv:+.0f} mV, typical corner, {netlist}",
             "   :header-rows: 1", "",
             "   * - Sample", "     - Image, dB", "     - Untrimmed image, dB", "     - Residual duty, %",
             "     - Untrimmed duty, %", "     - Trim code", "     - Settled, ns", "     - Image target"]
    for number, values in rows:
        verdict = "met" if values["image_rejection_db"] >= TARGET_DB else "missed"
        lines += [f"   * - {number}",
                  f"     - {values['image_rejection_db']:.1f}",
                  f"     - {values['image_rejection_uncal_db']:.1f}",
                  f"     - {values['duty_signed_pct']:+.3f}",
                  f"     - {values['duty_uncal_signed_pct']:+.3f}",
                  f"     - {values['trim_code']:.0f}",
                  f"     - {values['cal_settle_ns']:.1f}",
                  f"     - {verdict}"]
    return lines


def main():
    if len(sys.argv) < 5 or len(sys.argv) % 2 == 0:
        sys.exit("usage: mismatch.py NETLIST SAMPLES OFFSET_MV FOLDER [OFFSET_MV FOLDER ...]")
    netlist, count = sys.argv[1], int(sys.argv[2])
    runs = [(float(sys.argv[i]), Path(sys.argv[i + 1])) for i in range(3, len(sys.argv), 2)]
    text = ["Whole circuit over mismatch", "===========================", "",
            "This file is written by ``benches/mismatch.py`` from ``signoff sim`` runs as ``make mismatch`` starts them: the",
            f"``image`` bench over the first {count} fixed-seed mismatch samples of the whole circuit at the typical corner, with",
            f"the {netlist}. Each sample calibrates itself from reset, and the trimmed figures are taken",
            "17 to 20.2 ns after reset release. The design target is an image amplitude, at its mean plus 3 sigma",
            f"over the samples, at least {TARGET_DB:.0f} dB below the tone. A sample that misses the",
            "specification's 34 dB is listed as missed.", ""]
    summary = ["", ".. list-table:: Summary", "   :header-rows: 1", "",
               "   * - Clock offset", "     - Samples", "     - Missed 34 dB", "     - Worst image, dB",
               "     - Image at mean + 3 sigma, dB", "     - Untrimmed, mean + 3 sigma, dB", "     - Target"]
    for offset_mv, folder in runs:
        print(f"mismatch: reading {folder}", file=sys.stderr)
        rows = samples(folder, count)
        text += table(offset_mv, rows, netlist) + [""]
        trimmed = [values["image_rejection_db"] for _, values in rows]
        untrimmed = [values["image_rejection_uncal_db"] for _, values in rows]
        statistic = image_statistic(trimmed)
        summary += [f"   * - {offset_mv:+.0f} mV", f"     - {len(rows)}",
                    f"     - {sum(value < TARGET_DB for value in trimmed)}", f"     - {min(trimmed):.1f}",
                    f"     - {statistic:.1f}", f"     - {image_statistic(untrimmed):.1f}",
                    f"     - {'met' if statistic >= TARGET_DB else 'missed'}"]
    output = ROOT / "doc" / "mismatch.rst"
    output.write_text("\n".join(text + summary) + "\n")
    print(f"mismatch: wrote {output.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
