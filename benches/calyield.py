#!/usr/bin/env python3
"""Calibration over many clock and detector offsets, through the model at each corner."""

import argparse
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hoimux import detector  # noqa: E402

TRIALS = 1000
SEED = 20261220
OFFSET_RANGE = 0.015
GRID_STEP = 0.0005
SAMPLE_PERIOD = 50e-12
AVERAGE = 1.6e-9
BAND_PCT = 0.1
SETTLE_LIMIT_NS = 20.0
RESIDUAL_LIMIT_PCT = 0.6
PASSING_TRIALS = 997
ZERO_OFFSET_LIMIT_PCT = 0.25
STEP_PS = "1.0"
TIME_LIMIT_S = 3600
RECORDED_PARAMETERS = ("clock_to_trim_s", "cmp_to_trim_s", "decision_delay_s", "decision_log_s", "decision_large_s")
SOURCES = ("model/hoimux_model.sv", "rtl/hoimux_cal_search.sv", "model/tb_calyield.sv")


class CalyieldError(RuntimeError):
    """A trial run that can't give a result."""


def report(message):
    print(f"calyield: {message}", flush=True)


def detector_offsets(folder, corner):
    """Offsets of the detector's mismatch samples at one corner in % of duty, from their run logs."""
    values = []
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if not logs:
        sys.exit(f"calyield.py: no detector samples for {corner} in {folder}")
    for log in logs:
        try:
            values.append(detector.offset_pct(detector.trip_mv(log.read_text()), corner))
        except detector.DetectorError as error:
            sys.exit(f"calyield.py: {log}: {error}")
    return np.array(values)


def read_parameters(path):
    """The model parameters of one corner, by name."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise CalyieldError(f"{path}: unreadable line {line!r}")
        values[fields[0]] = float(fields[1])
    return values


def grid_offsets():
    """Clock offsets of the fine grid, -15 to +15 mV."""
    count = int(round(2 * OFFSET_RANGE / GRID_STEP)) + 1
    return np.linspace(-OFFSET_RANGE, OFFSET_RANGE, count)


def settling_ns(trace):
    """Last end of a 1.6 ns average outside 0.1% of the final duty, after the release."""
    count = int(round(AVERAGE / SAMPLE_PERIOD))
    sums = np.concatenate(([0.0], np.cumsum(trace)))
    averages = (sums[count:] - sums[:-count]) / count
    ends = (np.arange(averages.size) + count) * SAMPLE_PERIOD
    outside = np.abs(averages - trace[-1]) > BAND_PCT
    return 1e9 * (ends[outside][-1] if outside.any() else ends[0])


def parse_results(text, clock, detector):
    """One row per trial from the testbench's result lines."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[-4] != "code" or fields[-2] != "done":
            raise CalyieldError(f"unreadable result line: {line[:80]}")
        trial = int(fields[0])
        trace = np.array([float(value) for value in fields[1:-4]])
        rows.append({"trial": trial, "clock_offset_mv": 1e3 * clock[trial], "detector_offset_pct": detector[trial],
                     "code": int(fields[-3]), "done": int(fields[-1]), "residual_pct": abs(trace[-1] - 50.0),
                     "settle_ns": settling_ns(trace)})
    if len(rows) != len(clock) or sorted(row["trial"] for row in rows) != list(range(len(clock))):
        raise CalyieldError(f"{len(rows)} results for {len(clock)} trials")
    return rows


def run_trials(work, parameters, clock, detector, delays=None):
    """Compile and run the testbench over the given offsets; return its rows.

    `delays` replaces the clock-to-trim and cmp-to-trim delays of the parameter file.
    """
    work.mkdir(parents=True, exist_ok=True)
    trial_file = work / "trials.txt"
    trial_file.write_text("".join(f"{k} {clock[k]:.6e} {detector[k]:.6e}\n" for k in range(len(clock))))

    binary = work / "calyield.vvp"
    binary.unlink(missing_ok=True)
    compile_step = subprocess.run(["iverilog", "-g2012", "-s", "tb_calyield", f"-DHOIMUX_STEP_PS={STEP_PS}",
                                   f"-DHOIMUX_STEP_S={STEP_PS}e-12", "-o", str(binary),
                                   *[str(ROOT / source) for source in SOURCES]], capture_output=True, text=True)
    if compile_step.returncode != 0 or not binary.is_file():
        raise CalyieldError(f"iverilog failed: {compile_step.stderr.strip()}")

    result_file = work / "results.txt"
    result_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+params={parameters}", f"+trials={trial_file}", f"+results={result_file}"]
    if delays is not None:
        command += [f"+clock_to_trim={delays[0]:.6e}", f"+cmp_to_trim={delays[1]:.6e}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise CalyieldError(f"vvp ran past {TIME_LIMIT_S} s") from None
    (work / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "calyield: finished" not in run.stdout:
        raise CalyieldError(f"vvp failed: {(run.stdout + run.stderr).strip()[-300:]}")
    if not result_file.is_file():
        raise CalyieldError(f"{result_file} missing")
    return parse_results(result_file.read_text(), clock, detector)


def run_corner(task):
    """The fine grid with the detector offset at zero, then the drawn trials, at one corner."""
    corner, model_folder, offsets, work = task
    rng = np.random.default_rng(SEED)
    clock = rng.uniform(-OFFSET_RANGE, OFFSET_RANGE, TRIALS)
    detector = rng.normal(offsets.mean(), offsets.std(ddof=1), TRIALS)
    grid = grid_offsets()
    try:
        grid_rows = run_trials(work / "grid", model_folder / "parameters.txt", grid, np.zeros_like(grid))
        drawn_rows = run_trials(work / "drawn", model_folder / "parameters.txt", clock, detector)
    except CalyieldError as error:
        return corner, str(error)
    return corner, (grid_rows, drawn_rows)


def summary(grid_rows, drawn_rows):
    """Figures of one corner and the misses of its two targets."""
    worst = max(grid_rows, key=lambda row: row["residual_pct"])
    misses = [row for row in drawn_rows
              if row["residual_pct"] > RESIDUAL_LIMIT_PCT or row["settle_ns"] > SETTLE_LIMIT_NS or not row["done"]]
    passing = len(drawn_rows) - len(misses)
    return {
        "zero_worst_pct": worst["residual_pct"],
        "zero_worst_mv": worst["clock_offset_mv"],
        "zero_met": worst["residual_pct"] <= ZERO_OFFSET_LIMIT_PCT,
        "zero_beyond": sum(row["residual_pct"] > ZERO_OFFSET_LIMIT_PCT for row in grid_rows),
        "drawn_worst_pct": max(row["residual_pct"] for row in drawn_rows),
        "beyond": sum(row["residual_pct"] > RESIDUAL_LIMIT_PCT for row in drawn_rows),
        "late": sum(row["settle_ns"] > SETTLE_LIMIT_NS for row in drawn_rows),
        "worst_settle_ns": max(max(row["settle_ns"] for row in drawn_rows), max(row["settle_ns"] for row in grid_rows)),
        "ended": sum(row["done"] for row in drawn_rows),
        "passing": passing,
        "drawn_met": passing >= PASSING_TRIALS,
        "misses": misses,
    }


def shown(path):
    """A folder as the record names it, relative to the project where it lies inside."""
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_record(results, sigmas, delays, sources, path):
    grid = grid_offsets()
    lines = [
        ".. Generated by benches/calyield.py (make calyield); do not edit.",
        "",
        "Calibration yield",
        "=================",
        "",
        "Every figure below comes from the real-number model around the calibration logic, run by",
        "``benches/calyield.py`` (``make calyield``). At each corner the model takes the parameters of that",
        "corner's ``model`` testbench (block runs with the drawn core extracted and every other block from",
        "its schematic, the comparator's decision time from ``benches/decision.sp``) and the routed",
        "delays of the calibration logic that ``benches/model.py`` gives that corner. The model's clock",
        "chain has no mismatch of its own, so the null difference over mismatch is not part of these",
        f"trials. This record was made from the model runs in ``{shown(sources[0])}`` and the detector",
        f"runs in ``{shown(sources[1])}``, and you can repeat it with ``make calyield``.",
        "",
        "Two sets of trials run at each corner:",
        "",
        f"- {grid.size} clock offsets from -15 to +15 mV, {1e3 * GRID_STEP:g} mV apart, with the detector offset",
        f"  set to zero. The worst residual must be at most {ZERO_OFFSET_LIMIT_PCT}% of duty.",
        f"- {TRIALS} trials, each with a clock offset drawn uniformly within +/-15 mV and a detector offset",
        "  drawn from a normal distribution with the mean and sigma of that corner's 30 detector",
        "  mismatch samples (``detector`` testbench, schematic, each trip point referred to duty with the",
        f"  clock chain's duty per mV of mean at that corner), seed {SEED}. At least {PASSING_TRIALS} of the",
        f"  {TRIALS} must end within {RESIDUAL_LIMIT_PCT}% of duty and settle within {SETTLE_LIMIT_NS:g} ns.",
        "",
        "The residual is the crossing duty's distance from 50% at the end of the 20.2 ns record after the",
        "reset release, and the settling time is the last time after the release at which the duty",
        "averaged over 1.6 ns lies more than 0.1% from its final value.",
        "",
        ".. list-table:: Logic delays and decision times of the model",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Clock to trim",
        "     - ``cmp`` to trim",
        "     - Decision, large input / half a step",
        "     - Decision, per e-fold of smaller input",
    ]
    for corner in results:
        values = delays[corner]
        lines += [
            f"   * - {corner}",
            f"     - {1e9 * values['clock_to_trim_s']:.3f} ns",
            f"     - {1e9 * values['cmp_to_trim_s']:.3f} ns",
            f"     - {1e12 * values['decision_large_s']:.0f} / {1e12 * values['decision_delay_s']:.0f} ps",
            f"     - {1e12 * values['decision_log_s']:.1f} ps",
        ]
    lines += [
        "",
        ".. list-table:: Residual and settling",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        f"     - Worst residual, detector offset zero (at most {ZERO_OFFSET_LIMIT_PCT}%)",
        "     - Detector offset, mean / sigma",
        "     - Worst residual, drawn trials",
        f"     - Trials beyond {RESIDUAL_LIMIT_PCT}%",
        f"     - Trials settled after {SETTLE_LIMIT_NS:g} ns",
        f"     - Trials within both (at least {PASSING_TRIALS})",
        "     - Worst settling time",
        "     - Searches that ended",
    ]
    for corner, (grid_rows, drawn_rows) in results.items():
        figures = summary(grid_rows, drawn_rows)
        mean, sigma = sigmas[corner]
        lines += [
            f"   * - {corner}",
            f"     - {figures['zero_worst_pct']:.3f}% at {figures['zero_worst_mv']:+.1f} mV, "
            f"{'met' if figures['zero_met'] else 'not met'}",
            f"     - {mean:+.3f} / {sigma:.3f}%",
            f"     - {figures['drawn_worst_pct']:.3f}%",
            f"     - {figures['beyond']}",
            f"     - {figures['late']}",
            f"     - {figures['passing']} of {len(drawn_rows)}, {'met' if figures['drawn_met'] else 'not met'}",
            f"     - {figures['worst_settle_ns']:.1f} ns",
            f"     - {figures['ended']} of {len(drawn_rows)}",
        ]
    lines.append("")

    for corner, (grid_rows, drawn_rows) in results.items():
        figures = summary(grid_rows, drawn_rows)
        if figures["zero_met"] and not figures["misses"]:
            lines.append(f"At the {corner} corner both targets are met, and every drawn trial ends within "
                         f"{RESIDUAL_LIMIT_PCT}% and settles within {SETTLE_LIMIT_NS:g} ns.")
            lines.append("")
            continue
        if not figures["zero_met"]:
            lines.append(f"At the {corner} corner the residual with the detector offset at zero exceeds "
                         f"{ZERO_OFFSET_LIMIT_PCT}% at {figures['zero_beyond']} of {len(grid_rows)} clock offsets:")
            lines.append("")
            for row in sorted(grid_rows, key=lambda row: -row["residual_pct"])[:10]:
                if row["residual_pct"] > ZERO_OFFSET_LIMIT_PCT:
                    lines.append(f"- clock offset {row['clock_offset_mv']:+.1f} mV, code {row['code']}, "
                                 f"residual {row['residual_pct']:.3f}%")
            if figures["zero_beyond"] > 10:
                lines.append(f"- and {figures['zero_beyond'] - 10} more")
            lines.append("")
        if figures["misses"]:
            lines.append(f"At the {corner} corner {len(figures['misses'])} drawn trials miss the {RESIDUAL_LIMIT_PCT}% "
                         f"residual or the {SETTLE_LIMIT_NS:g} ns settling:")
            lines.append("")
            for row in figures["misses"][:10]:
                lines.append(f"- trial {row['trial']}: clock offset {row['clock_offset_mv']:+.2f} mV, detector offset "
                             f"{row['detector_offset_pct']:+.3f}%, code {row['code']}, residual {row['residual_pct']:.3f}%, "
                             f"settled after {row['settle_ns']:.1f} ns")
            if len(figures["misses"]) > 10:
                lines.append(f"- and {len(figures['misses']) - 10} more")
            lines.append("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, required=True, help="folder holding one model run folder per corner")
    parser.add_argument("--detector", type=Path, required=True, help="folder holding the detector mismatch runs")
    parser.add_argument("--corners", default="typical,slow,fast")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "calyield" / "trials")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "calyield.rst")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="corners run at once")
    args = parser.parse_args()

    tasks, sigmas, delays = [], {}, {}
    for corner in args.corners.split(","):
        model_folder = args.model / corner
        if not (model_folder / "parameters.txt").is_file():
            sys.exit(f"calyield.py: {model_folder} holds no parameters.txt")
        try:
            delays[corner] = read_parameters(model_folder / "parameters.txt")
        except CalyieldError as error:
            sys.exit(f"calyield.py: {error}")
        missing = [name for name in RECORDED_PARAMETERS if name not in delays[corner]]
        if missing:
            sys.exit(f"calyield.py: {model_folder / 'parameters.txt'} lacks {', '.join(missing)}")
        offsets = detector_offsets(args.detector, corner)
        sigmas[corner] = (offsets.mean(), offsets.std(ddof=1))
        report(f"{corner}: {offsets.size} detector samples, mean {offsets.mean():+.4f}%, sigma {offsets.std(ddof=1):.4f}%, "
               f"clock to trim {1e9 * delays[corner]['clock_to_trim_s']:.3f} ns, "
               f"cmp to trim {1e9 * delays[corner]['cmp_to_trim_s']:.3f} ns")
        tasks.append((corner, model_folder, offsets, args.work / corner))

    results = {}
    with Pool(min(args.jobs, len(tasks))) as pool:
        for corner, outcome in pool.imap(run_corner, tasks):
            if isinstance(outcome, str):
                sys.exit(f"calyield.py: {corner}: {outcome}")
            results[corner] = outcome
            report(f"{corner}: {len(outcome[0])} grid and {len(outcome[1])} drawn trials done")
    write_record(results, sigmas, delays, (args.model, args.detector), args.record)
    report(f"wrote {args.record}")

    # Print each corner's figures and every missed target
    missed = []
    for corner, (grid_rows, drawn_rows) in results.items():
        figures = summary(grid_rows, drawn_rows)
        report(f"{corner}: worst residual {figures['zero_worst_pct']:.3f}% at {figures['zero_worst_mv']:+.1f} mV with the "
               f"detector offset at zero; {figures['beyond']} drawn trials beyond {RESIDUAL_LIMIT_PCT}%, "
               f"{figures['late']} settled after {SETTLE_LIMIT_NS:g} ns, worst settling {figures['worst_settle_ns']:.1f} ns")
        if not figures["zero_met"]:
            missed.append(f"{corner}: residual {figures['zero_worst_pct']:.3f}% against {ZERO_OFFSET_LIMIT_PCT}% "
                          "with the detector offset at zero")
        if not figures["drawn_met"]:
            missed.append(f"{corner}: {figures['passing']} of {len(drawn_rows)} drawn trials within "
                          f"{RESIDUAL_LIMIT_PCT}% and {SETTLE_LIMIT_NS:g} ns against {PASSING_TRIALS}")
    for line in missed:
        report(f"MISSED {line}")
    if missed:
        sys.exit(f"calyield.py: {len(missed)} targets missed")
    report("every target met")


if __name__ == "__main__":
    main()
