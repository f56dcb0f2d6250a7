#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# code_sweep.py   output duty against DAC code in reset
# ------------------------------------------------------------------------------
"""Duty of clk_out at codes across the range, 50 % input, corrector in reset.

Reset holds the analog control at neutral and loads code_init into the
counter, so the sweep is one transient that is paused at each code.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                           # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.corrector import START_CYCLES, open_run, probe  # noqa: E402
from mundcc.spice import SpiceError               # noqa: E402

# ==============================================================================
# Sweep plan
# ==============================================================================
# Every 16th code, both end codes, and the code below each of the three
# largest carries, where a binary DAC steps least evenly.

CODES          = sorted(set(range(0, 256, 16)) | {63, 127, 191, 255})
INPUT_DUTY     = 50
SETTLE_CYCLES  = 8      # code_init to counter, then the DAC outputs
READ_CYCLES    = 8
USABLE_SPAN    = 18.0   # points either side of 50 %: the 35 to 65 % inputs and 3 of converter shift


def settings_at(fin):
    """Simulator settings of the sweep at one input frequency.

    At 2 GHz a code moves the duty about 0.3 point and the row allows 0.4, so
    one code's step is read at reltol = 1e-4: at 1e-3 the step from code 127
    to 128 at ss_cold read 0.46 point where 1e-4 reads it lower (design
    notes 1.41). At 1 GHz a code moves the duty half as far, and the sweep
    keeps the faster settings.
    """
    return "carry" if fin > 1.5e9 else "step"


def largest_step(readings):
    """Largest duty change per code between neighbouring codes of the usable range."""
    usable = [(code, value) for code, value, toggles in readings
              if toggles and abs(value - 50.0) <= USABLE_SPAN]
    if len(usable) < 2:
        raise BenchError(f"fewer than two codes lie within {USABLE_SPAN:g} points of 50 %")
    steps = [(high_value - low_value) / (high_code - low_code)
             for (low_code, low_value), (high_code, high_value) in zip(usable, usable[1:])]
    return max(abs(step) for step in steps), min(steps), usable[0][0], usable[-1][0]


def main():
    fin = float(environment("FIN"))
    total = START_CYCLES + len(CODES) * (SETTLE_CYCLES + READ_CYCLES + 1) + 1
    start = time.process_time()
    run, _ = open_run("code_sweep", fin, INPUT_DUTY, total, settings=settings_at(fin))
    run.advance(START_CYCLES)

    readings = []
    for code in CODES:
        value, toggles = probe(run, code, SETTLE_CYCLES, READ_CYCLES)
        readings.append((code, value, toggles))
        print(f"code {code:3d}: {value:7.3f} %{'' if toggles else ' (clock stopped or dropping pulses)'}")

    step, smallest, first, last = largest_step(readings)
    toggling = [value for _, value, toggles in readings if toggles]
    if not toggling:
        raise BenchError("no code leaves the clock running")

    print(f"duty_widest_pct = {max(toggling):.3f}")
    print(f"duty_narrowest_pct = {min(toggling):.3f}")
    print(f"usable_low_code = {first}")
    print(f"usable_high_code = {last}")
    print(f"max_step_pct = {step:.4f}")
    print(f"monotonic = {int(smallest > 0)}")
    print(f"stopped_codes = {sum(not toggles for _, _, toggles in readings)}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, duty.DutyError) as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        sys.exit(1)
