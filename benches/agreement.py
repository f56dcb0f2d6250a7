#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py   loop model against the transistors, same preset
# ------------------------------------------------------------------------------
"""Output duty at cycle 400 from the transistors and from the loop model.

The correct bench runs the whole corrector from its preset, and the model
bench takes the model's parameters at the same corner. Each runs in its own
process, side by side, because the control library cannot be loaded twice
in one ngspice process. The model then starts from the same preset.
"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import model                          # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402

CYCLE = 400     # input cycles from release, where the correct bench reads
COUNT = 16      # whole cycles of each reading


def start(name, folder, arguments):
    folder.mkdir(parents=True, exist_ok=True)
    child_environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    log = open(folder / f"{name}.out", "w")
    return subprocess.Popen([sys.executable, str(ROOT / "benches" / f"{name}.py"), *arguments],
                            cwd=ROOT, env=child_environment, stdout=log, stderr=subprocess.STDOUT), log


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the correct run printed {len(found)} values of {name}")
    return float(found[0])


def main():
    fin = float(environment("FIN"))
    duty_in = float(environment("DUTY_IN"))
    folder = Path(environment("DIR"))
    begun = time.process_time()

    # Transistors and model parameters, side by side
    loops_file = folder / "model" / "loops.json"
    children = {"correct": start("correct", folder / "correct", []),
                "model": start("model", folder / "model", ["--save", str(loops_file)])}
    for name, (child, log) in children.items():
        status = child.wait()
        log.close()
        if status != 0:
            tail = (folder / name / f"{name}.out").read_text().strip().splitlines()[-3:]
            raise BenchError(f"the {name} bench failed: {' '.join(tail)}")

    transistors = (folder / "correct" / "correct.out").read_text()
    preset = int(figure(transistors, "preset_code"))
    duty_transistors = figure(transistors, "duty_pct")

    loops = json.loads(loops_file.read_text())
    if f"{fin:g}" not in loops:
        raise BenchError(f"the model bench gave no parameters at {fin:g} Hz")
    loop = model.from_dict(loops[f"{fin:g}"])
    duty_model = model.duty_at(loop, duty_in, preset, CYCLE, count=COUNT)

    print(f"preset_code = {preset}")
    print(f"transistor_duty_pct = {duty_transistors:.4f}")
    print(f"model_duty_pct = {duty_model:.4f}")
    print(f"duty_error_pct = {abs(duty_model - duty_transistors):.4f}")
    children_time = os.times()
    print(f"cpu_s = {time.process_time() - begun + children_time.children_user + children_time.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
