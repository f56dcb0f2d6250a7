#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrate.py   whole-corrector calibration from code_init 128
# ------------------------------------------------------------------------------
"""The whole corrector from reset at code 128 until its code freezes.

This is the calibration that a part runs in normal use, from the datasheet's
code_init. The run goes on in stretches until frozen rises or the cycle
limit is reached, and the duty is then read on the frozen code.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                           # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.corrector import open_run             # noqa: E402
from mundcc.spice import SpiceError               # noqa: E402

# ==============================================================================
# Run plan, in input cycles
# ==============================================================================

CODE_INIT      = 128    # the datasheet's code_init in normal use
RESET_CYCLES   = 8      # rst_n held low from the start
LIMIT_CYCLES   = 3000   # from release; the frozen code must come before
STRETCH        = 64     # cycles run between looks at frozen
AFTER_FREEZE   = 16     # cycles between frozen and the cycles read
MEASURED       = 32     # whole cycles of the duty figure


def main():
    fin = float(environment("FIN"))
    duty_in = float(environment("DUTY_IN"))
    total = RESET_CYCLES + LIMIT_CYCLES + AFTER_FREEZE + MEASURED + 2
    start = time.process_time()

    run, folder = open_run("calibrate", fin, duty_in, total)
    run.set_code(CODE_INIT)
    run.advance(RESET_CYCLES)
    release_time = run.now
    run.release()

    # Run until frozen, then on to the end of the reading
    frozen_at = None
    elapsed = 0
    while frozen_at is None and elapsed < LIMIT_CYCLES:
        stretch = min(STRETCH, LIMIT_CYCLES - elapsed)
        run.advance(stretch)
        elapsed += stretch
        frozen_at = run.freeze_cycle(release_time)
    read_end = run.now
    if frozen_at is not None:
        read_end = release_time + (frozen_at + AFTER_FREEZE + MEASURED + 1) * run.period
        # The stretch that saw frozen may have run past the reading's end;
        # a stop set in the past would let the transient run to its end.
        if read_end > run.now:
            run.advance_to(read_end)
    result = run.duty(read_end - (MEASURED + 1) * run.period, MEASURED, end=read_end)
    run.write_trace(folder / "duty_trace.csv", release_time)

    print(f"code_init = {CODE_INIT}")
    print(f"final_code = {run.code()}")
    print(f"frozen = {0 if frozen_at is None else 1}")
    print(f"freeze_cycle = {LIMIT_CYCLES if frozen_at is None else frozen_at}")
    print(f"freeze_us = {(LIMIT_CYCLES if frozen_at is None else frozen_at) * run.period * 1e6:.3f}")
    print(f"duty_pct = {result:.4f}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, duty.DutyError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
