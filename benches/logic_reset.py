#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_reset.py   control outputs after reset, Icarus
# ------------------------------------------------------------------------------
"""Builds tests/reset_tb.sv with Icarus, runs it and passes on its figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = ["tests/reset_tb.sv", "rtl/mundcc_control.sv"]
FIGURES = ["checks", "planned_checks", "unknown_outputs"]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="logic_reset_"))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_reset: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = work_folder()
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
    found = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"logic_reset: the test printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    if int(found["checks"]) < int(found["planned_checks"]) or int(found["checks"]) == 0:
        print(f"logic_reset: {found['checks']} of {found['planned_checks']} planned checks ran",
              file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if "$finish" not in line:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
