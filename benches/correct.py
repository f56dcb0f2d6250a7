#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# correct.py   whole-corrector run from a preset code
# ------------------------------------------------------------------------------
"""A bisection in reset finds the 50 % code, then the loop runs closed.

The search and the closed-loop run share one transient, so they see one
mismatch sample: the run is paused, the code_init sources are altered, and
the run resumes. Reset is held through the search, so the code is exactly
code_init and the analog control sits at neutral.

With --supply-ramp, vdd and ibias rise from zero, rst_n is released at the
minimum reset time after they are valid, and the duty is read well after
the code has frozen.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                      # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.corrector import (PROBE_READ, PROBE_SETTLE, RAMP_TIME,  # noqa: E402
                              START_CYCLES, open_run, probe)
from mundcc.spice import SpiceError         # noqa: E402

# ==============================================================================
# Run plan, in input cycles
# ==============================================================================
# The start and each probe's settling and reading are those of the shared
# deck (mundcc.corrector).

BRACKET        = 2      # search stops when the bracket is this many codes wide
PRESET_OFFSET  = 3      # codes below the 50 % code
LOAD_CYCLES    = 6      # preset loaded in reset before release
CLOSED_CYCLES  = 400    # from release of rst_n
MEASURED       = 16     # whole cycles of the closing figure

# Supply ramp, in seconds and input cycles (the ramp itself, RAMP_TIME, is
# the shared deck's)
RESET_TIME     = 2e-6   # minimum reset time after both are valid
RAMP_CLOSED    = 800    # from release of rst_n
AFTER_FREEZE   = 200    # cycles between frozen and the cycles read

# Largest time step of the ramp. Before the clock starts nothing switches, and
# once it runs the clock's edges set the step (a 50 ps limit moved the typical
# correct run by 0.01 point and saved no time). With 200 ps the transient
# stopped at 2.79 us, in reset before the clock starts, on "timestep too
# small" (design notes 1.42); 150 ps ran through.
RAMP_STEP      = "150p"

def search(run):
    """Bisection for the code where the duty crosses 50 %.

    The duty rises with the code. The ends are not probed: an end that does
    not reach 50 % leaves the bracket against it, and the preset follows.
    """
    low, high = 0, 255
    probes = []
    while high - low > BRACKET:
        middle = (low + high) // 2
        reading, toggling = probe(run, middle)
        probes.append((middle, reading, toggling))
        if reading < 50.0:
            low = middle
        else:
            high = middle
    return low, high, probes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--supply-ramp", action="store_true",
                        help="ramp vdd and ibias from zero and release at the minimum reset time")
    ramp = parser.parse_args().supply_ramp

    fin = float(environment("FIN"))
    duty_in = float(environment("DUTY_IN"))
    period = 1.0 / fin
    searches = int(np.ceil(np.log2(256 / BRACKET)))
    lead = START_CYCLES + searches * (PROBE_SETTLE + PROBE_READ + 1) + LOAD_CYCLES
    closed = RAMP_CLOSED if ramp else CLOSED_CYCLES
    total = lead + closed + 1
    start = time.process_time()

    # Under a supply ramp the clock starts just in time for the search, because
    # 2 us of a running clock in reset would cost about 40 CPU-minutes.
    if ramp:
        release_time = RAMP_TIME + RESET_TIME
        clock_start = release_time - (lead + 2) * period
        total = int(np.ceil(release_time / period)) + closed + 1
        run, folder = open_run("supply_ramp", fin, duty_in, total, clock_start)
        run.largest_step = RAMP_STEP
        run.advance_to(clock_start)
    else:
        run, folder = open_run("correct", fin, duty_in, total)

    # Search in reset
    run.advance(START_CYCLES)
    low, high, probes = search(run)
    preset = max((low + high) // 2 - PRESET_OFFSET, 0)
    run.set_code(preset)
    run.advance(LOAD_CYCLES)

    # Closed loop from release
    if ramp:
        run.advance_to(release_time)
    release_time = run.now
    run.release()
    run.advance(closed)

    frozen_at = run.freeze_cycle(release_time)
    read_from = closed - MEASURED - 1
    if ramp and (frozen_at is None or frozen_at > read_from - AFTER_FREEZE):
        raise BenchError(f"the code froze at cycle {frozen_at}, too late for a reading "
                         f"{AFTER_FREEZE} cycles after it within {closed} cycles")
    result = run.duty(release_time + read_from * run.period, MEASURED)
    run.write_trace(folder / "duty_trace.csv", release_time)

    for index, (code, reading, toggling) in enumerate(probes):
        note = "" if toggling else " (clock stopped or dropping pulses, share of time high)"
        print(f"probe {index}: code {code} duty {reading:.3f} %{note}")
    print(f"bracket_low_code = {low}")
    print(f"bracket_high_code = {high}")
    print(f"preset_code = {preset}")
    print(f"final_code = {run.code()}")
    print(f"frozen = {0 if frozen_at is None else 1}")
    print(f"freeze_cycle = {closed if frozen_at is None else frozen_at}")
    print(f"duty_pct = {result:.4f}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, duty.DutyError) as error:
        print(f"correct: {error}", file=sys.stderr)
        sys.exit(1)
