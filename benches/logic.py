#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   control logic against its reference model
# ------------------------------------------------------------------------------
"""Builds tests/logic_bench.sv with Verilator, runs it and passes on its figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = ["tests/logic_bench.sv", "tests/control_reference.sv", "rtl/mundcc_control.sv"]
FIGURES = ["runs", "checks", "planned_checks", "failures"]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="logic_"))


def main():
    if shutil.which("verilator") is None:
        print("logic: verilator is not on PATH", file=sys.stderr)
        return 1

    work = work_folder()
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
    found = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"logic: the bench printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    if int(found["checks"]) < int(found["planned_checks"]) or int(found["checks"]) == 0:
        print(f"logic: {found['checks']} of {found['planned_checks']} planned checks ran", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if not line.startswith("- "):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
