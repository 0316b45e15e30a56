#!/usr/bin/env python3
"""Calibration loop testbench: the search around the real-number model, under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/hoimux_model.sv", "rtl/hoimux_cal.sv", "model/tb_logic.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
FIGURES = ("failures", "unknown_outputs")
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
    report(", ".join(f"{name} {value}" for name, value in values.items()))


if __name__ == "__main__":
    main()
