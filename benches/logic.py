#!/usr/bin/env python3
"""Calibration loop testbench: the search around the real-number model, under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/hoimux_model.sv", "rtl/hoimux_cal_search.sv", "model/tb_logic.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
FIGURES = ("checks_failed", "unknown_outputs")
TIME_LIMIT_S = 600


def report(message):
    print(f"logic.py: {message}", file=sys.stderr, flush=True)


def figure(log, name):
    """The one integer that the line `name = N` holds, or None."""
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
        return None
    return int(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_logic.vvp"
    binary.unlink(missing_ok=True)

    # Compile
    report(f"compiling into {folder}")
    command = ["iverilog", "-g2012", "-s", "tb_logic", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic.py: iverilog failed to run ({error})")
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit(f"logic.py: iverilog failed with status {compiled.returncode}")

    # Run
    report("running the testbench")
    try:
        run = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMETERS}"], capture_output=True, text=True,
                             timeout=TIME_LIMIT_S, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic.py: vvp failed to finish ({error})")
    log = run.stdout + run.stderr
    (folder / "logic.log").write_text(log)
    sys.stdout.write(log)
    sys.stdout.flush()
    used = os.times().children_user + os.times().children_system
    report(f"iverilog and vvp took {used:.1f} s of CPU")

    # Judge the log
    if run.returncode != 0:
        sys.exit(f"logic.py: vvp failed with status {run.returncode}")
    if re.search(r"\bFATAL\b|\$fatal", log):
        sys.exit("logic.py: the testbench stopped on a fatal error")
    values = {name: figure(log, name) for name in FIGURES}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        sys.exit(f"logic.py: no single readable figure line for {', '.join(missing)}")

    # Separate the listed misses from the failures
    # A check that fails and is listed in tests/cases stays a miss and does not count as a failure.
    failed = re.findall(r"^tb_logic: failed: (.+?)\s*$", log, re.MULTILINE)
    if len(failed) != values["checks_failed"]:
        sys.exit(f"logic.py: {len(failed)} failed checks named against {values['checks_failed']} counted")
    listed = misses()
    unlisted = [name for name in failed if name not in listed]
    for name in failed:
        report(f"{'listed miss' if name in listed else 'FAILED'}: {name}")
    for name in sorted(listed - set(failed)):
        report(f"listed miss now passes: {name}")
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(failed) - len(unlisted)}")
    report(f"{len(unlisted)} failures, {len(failed) - len(unlisted)} listed misses, "
           f"{values['unknown_outputs']} unknown outputs")


def misses():
    """Names of the checks listed as known misses, one a line; # starts a comment."""
    if not MISSES.is_file():
        sys.exit(f"logic.py: no list of misses at {MISSES}")
    names = set()
    for line in MISSES.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.add(line)
    return names


if __name__ == "__main__":
    main()
