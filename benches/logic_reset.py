#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_reset.py   control outputs after reset, Icarus
# ------------------------------------------------------------------------------
"""Builds tests/reset_tb.sv with Icarus, runs it and passes on its figures."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc.bench import BenchError, counted_figures, work_folder  # noqa: E402

SOURCES = ["tests/reset_tb.sv", "rtl/mundcc_control.sv", "rtl/mundcc_control_answer.sv"]
FIGURES = ["checks", "planned_checks", "unknown_outputs"]


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_reset: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = work_folder("logic_reset_")
    image = work / "reset_tb.vvp"

    # Build
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True,
    )
    (work / "logic_reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print("logic_reset: Icarus failed to build the reset test", file=sys.stderr)
        print(build.stdout[-2000:] + build.stderr[-2000:], file=sys.stderr)
        return 1

    # Run
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "logic_reset_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"logic_reset: the test stopped with status {run.returncode}", file=sys.stderr)
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        return 1

    # Figures
    try:
        counted_figures(run.stdout, FIGURES)
    except BenchError as error:
        print(f"logic_reset: the test gave no usable figures: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if "$finish" not in line:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
