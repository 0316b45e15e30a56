#!/usr/bin/env python3
"""Split the image of the budget runs into the part that the duty explains and the rest."""

import cmath
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+|inf|nan)\s*$")


def figures(run):
    """Figures that the post script printed for one run folder."""
    path = run / "post.log"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("image_ratio_re_pct", "image_ratio_im_pct", "duty_signed_pct"):
        if name not in values:
            sys.exit(f"{path}: no {name}")
    return complex(values["image_ratio_re_pct"], values["image_ratio_im_pct"]), values["duty_signed_pct"]


def single(folder):
    runs = sorted(folder.glob("spec/budget/*"))
    if len(runs) != 1:
        sys.exit(f"{folder}: expected one run, found {len(runs)}")
    return figures(runs[0])


def statistic(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def decibels(ratio_pct):
    return -20 * math.log10(ratio_pct / 100)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: budget.py NOMINAL_FOLDER OFFSET_FOLDER SAMPLES_FOLDER")
    nominal, offset, sampled = (Path(arg) for arg in sys.argv[1:])
    ratio0, duty0 = single(nominal)
    ratio1, duty1 = single(offset)
    if abs(duty1 - duty0) < 0.1:
        sys.exit("the offset run moves the duty by less than 0.1%, too little to scale the image")
    per_duty = (ratio1 - ratio0) / (duty1 - duty0)
    print(f"image per % of duty: {abs(per_duty):.3f}% at {math.degrees(cmath.phase(per_duty)):.1f} degrees")
    print(f"nominal image: {abs(ratio0):.3f}% ({decibels(abs(ratio0)):.1f} dB), duty {duty0:+.4f}%")

    runs = sorted(sampled.glob("spec/budget/*sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if len(runs) < 2:
        sys.exit(f"{sampled}: fewer than two sample runs")
    print(" sample   duty %   image %   image dB   blind %   blind dB")
    duties, totals, blinds = [], [], []
    for run in runs:
        ratio, duty = figures(run)
        blind = ratio - per_duty * (duty - duty0)
        duties.append(duty)
        totals.append(abs(ratio))
        blinds.append(abs(blind))
        print(f"{run.name.rsplit('_', 1)[1]:>7} {duty:+8.3f} {abs(ratio):9.3f} {decibels(abs(ratio)):10.1f}"
              f" {abs(blind):9.3f} {decibels(abs(blind)):10.1f}")
    for name, values in (("duty, %", duties), ("image, %", totals), ("blind image, %", blinds)):
        mean, sigma = statistic(values)
        print(f"{name}: mean {mean:.3f}, sigma {sigma:.3f}, mean + 3 sigma {mean + 3 * sigma:.3f}")
    mean, sigma = statistic(blinds)
    print(f"blind image at mean + 3 sigma: {decibels(mean + 3 * sigma):.1f} dB below the tone")


if __name__ == "__main__":
    main()
