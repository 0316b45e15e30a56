#!/usr/bin/env python3
"""Datasheet plots from the sweep record and the model's run folders."""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import model  # noqa: E402
from hoimux import spectrum  # noqa: E402
from hoimux.waveform import load  # noqa: E402

OUT = ROOT / "doc"
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (6.0, 3.6)


def read_sweep(path):
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if not row.get("error")]
    if not rows:
        sys.exit(f"plots.py: {path} holds no sweep figures")
    return rows


def series(rows, corner, offset, column):
    chosen = [row for row in rows if row["corner"] == corner and int(row["offset_mv"]) == offset
              and math.isfinite(float(row[column]))]
    chosen.sort(key=lambda row: float(row["frequency_ghz"]))
    return [float(row["frequency_ghz"]) for row in chosen], [float(row[column]) for row in chosen]


def plot_against_frequency(rows, corners, column, limit, label, title, name):
    """Trimmed and untrimmed curves of one figure over frequency at each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        for state, style in (("cal", "-"), ("uncal", ":")):
            axes.plot(*series(rows, corner, 15, column.format(state=state)), color=COLOURS.get(corner),
                      linestyle=style, label=f"{corner}, {'trimmed' if state == 'cal' else 'untrimmed'}")
    axes.axhline(limit, color="grey", linewidth=0.8)
    axes.set_xlabel("Tone frequency (GHz)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)


def read_parameters(folder):
    values = {}
    for line in (folder / "parameters.txt").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def plot_duty(folders):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(64)
    for folder in folders:
        values = read_parameters(folder)
        reset_bits = [(32 >> bit) & 1 for bit in range(6)]
        for offset, name in ((0.0, "duty_offset_0_pct"), (0.015, "duty_offset_p15_pct"), (-0.015, "duty_offset_m15_pct")):
            curve = [values[name] + sum((((code >> bit) & 1) - reset_bits[bit]) * values[f"trim_weight{bit}_pct"] for bit in range(6))
                     for code in codes]
            style = {0.0: "-", 0.015: "--", -0.015: ":"}[offset]
            label = f"{folder.name}" if offset == 0.0 else None
            axes.plot(codes, curve, style, color=COLOURS.get(folder.name), label=label)
    axes.axhline(50.0, color="grey", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Selector clock duty (%)")
    axes.set_title("Duty per trim code, model (solid 0, dashed +15, dotted -15 mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "duty_vs_code.png", dpi=80)


def plot_eye(folder):
    wave = load(folder / "pam4.txt", required=["v(out)", "v(clk)"])
    values = read_parameters(folder)
    polarity = math.copysign(1.0, values["transimpedance_ohm"])
    symbols, _ = model.pam4_levels()
    count, phase, first, heights = model.best_eye(wave, symbols, polarity)
    figure, axes = plt.subplots(figsize=SIZE)
    span = 2 * spectrum.SLOT
    for index in range(min(symbols.size - 2, 96)):
        begin = first + index * spectrum.SLOT + phase - spectrum.SLOT / 2
        inside = (wave.time >= begin) & (wave.time <= begin + span)
        axes.plot((wave.time[inside] - begin) * 1e12, 1e3 * polarity * wave["v(out)"][inside], color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axvline(spectrum.SLOT / 2 * 1e12, color="grey", linewidth=0.8)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Output (mV differential)")
    axes.set_title(f"PAM-4 at 40 GBd, model, {folder.name}: {count} of 3 open, smallest {1e3 * heights.min():.0f} mV", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "pam4_eye.png", dpi=80)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plots.py SWEEP_CSV MODEL_FOLDER...")
    rows = read_sweep(Path(sys.argv[1]))
    folders = [Path(folder) for folder in sys.argv[2:]]
    corners = [folder.name for folder in folders]
    print("plots: ENOB and image over frequency")
    plot_against_frequency(rows, corners, "enob_{state}", 6.0, "ENOB (bit)",
                           "ENOB, model, +15 mV clock offset", "enob_vs_frequency.png")
    plot_against_frequency(rows, corners, "image_{state}_db", 34.0, "Tone over image (dB)",
                           "Image rejection, model, +15 mV clock offset", "image_vs_frequency.png")
    print("plots: duty per trim code")
    plot_duty(folders)
    print("plots: PAM-4 eye")
    plot_eye(folders[0])
    print(f"plots: written to {OUT}")


if __name__ == "__main__":
    main()
