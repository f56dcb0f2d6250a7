#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   control logic against its reference model
# ------------------------------------------------------------------------------
"""Builds tests/logic_bench.sv with Verilator, runs it and passes on its figures."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc.bench import BenchError, counted_figures, work_folder  # noqa: E402

SOURCES = ["tests/logic_bench.sv", "tests/control_reference.sv", "rtl/mundcc_control.sv", "rtl/mundcc_control_answer.sv"]
FIGURES = ["runs", "checks", "planned_checks", "failures"]


def main():
    if shutil.which("verilator") is None:
        print("logic: verilator is not on PATH", file=sys.stderr)
        return 1

    work = work_folder("logic_")
    build_dir = work / "logic_build"

    # The bench's delays are drawn at run time, which Verilator flags as a
    # possible zero delay (ZERODLY). None is zero, and the warning is turned off.
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", "1",
         "--top-module", "logic_bench", "--Mdir", str(build_dir)] + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True,
    )
    (work / "logic_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(f"logic: Verilator failed; see {work / 'logic_build.log'}", file=sys.stderr)
        print(build.stderr[-2000:], file=sys.stderr)
        return 1

    # Run
    run = subprocess.run([str(build_dir / "Vlogic_bench")], cwd=work, capture_output=True, text=True)
    (work / "logic_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"logic: the bench stopped with status {run.returncode}; see {work / 'logic_run.log'}",
              file=sys.stderr)
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        return 1

    # Figures
    try:
        counted_figures(run.stdout, FIGURES)
    except BenchError as error:
        print(f"logic: the bench gave no usable figures: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if not line.startswith("- "):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
