#!/usr/bin/env python3
"""Collect the image runs of make offsets, at clock offsets between the rows, into doc/offsets.rst."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mismatch import read_sample, run_row  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGE_MIN_DB = 34.0
RESIDUAL_MAX_PCT = 0.6
SETTLE_MAX_NS = 20.0


def run_folder(folder):
    """The one image run below a signoff sim folder."""
    runs = sorted(path for path in folder.glob("spec/image/*") if path.is_dir())
    if len(runs) != 1:
        sys.exit(f"{folder}: {len(runs)} image runs, expected one")
    return runs[0]


def verdict(values):
    """The specification's limits that a run misses, or met."""
    misses = []
    if values["image_rejection_db"] < IMAGE_MIN_DB:
        misses.append("image")
    if abs(values["duty_signed_pct"]) > RESIDUAL_MAX_PCT:
        misses.append("residual")
    if values["cal_settle_ns"] > SETTLE_MAX_NS:
        misses.append("settling")
    return "met" if not misses else "missed: " + ", ".join(misses)


def main():
    if len(sys.argv) < 5 or len(sys.argv) % 2 == 0:
        sys.exit("usage: offsets.py CORNER NETLIST OFFSET_MV FOLDER [OFFSET_MV FOLDER ...]")
    corner, netlist = sys.argv[1], sys.argv[2]
    runs = [(float(sys.argv[i]), Path(sys.argv[i + 1])) for i in range(3, len(sys.argv), 2)]

    # Read each run
    rows = []
    for offset_mv, folder in runs:
        print(f"offsets: reading {folder}", file=sys.stderr)
        rows.append((offset_mv, read_sample(run_folder(folder))))

    # Write the record
    text = ["Clock offsets between the rows", "==============================", "",
            "This file is written by ``benches/offsets.py`` from the ``signoff sim`` runs that ``make offsets``",
            f"starts: the ``image`` testbench at the {corner} corner with the {netlist}, at clock offsets",
            "between the -15, 0 and +15 mV that the specification's rows sample. The specification's limits hold",
            "at every clock offset up to 15 mV: an image at least 34 dB below the tone, a residual duty error",
            "of at most 0.6% and the calibration settled within 20 ns of the reset release. A run that misses",
            "one of them is listed as missed. The untrimmed figures are taken from 4.0 to 7.2 ns, before the",
            "circuit has settled after its 1 ns supply ramp.", "",
            f".. list-table:: Image testbench, {corner} corner, {netlist}", "   :header-rows: 1", "",
            "   * - Clock offset", "     - Image, dB", "     - Untrimmed image, dB", "     - Residual duty, %",
            "     - Untrimmed duty, %", "     - Trim code", "     - Settled, ns", "     - Limits"]
    for offset_mv, values in rows:
        text += run_row(f"{offset_mv:+.0f} mV", values, verdict(values))
    output = ROOT / "doc" / "offsets.rst"
    output.write_text("\n".join(text) + "\n")
    print(f"offsets: wrote {output.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
