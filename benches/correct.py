#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# correct.py   whole-corrector run from a preset code
# ------------------------------------------------------------------------------
"""Two open-loop probes find the code for 50 %, then the loop runs closed.

The probes and the closed-loop run share one transient, so they see one
mismatch sample: the run is paused, the code_init sources are altered, and
the run resumes. Reset is held through both probes, so the code is exactly
code_init and the analog control sits at neutral.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                      # noqa: E402
from mundcc.spice import Session, SpiceError  # noqa: E402

# ==============================================================================
# Run plan, in input cycles
# ==============================================================================

SETTLE_CYCLES  = 40     # first probe, from the operating point
PROBE_CYCLES   = 28     # second probe, after the code steps to an end
LOAD_CYCLES    = 8      # preset loaded in reset before release
CLOSED_CYCLES  = 400    # from release of rst_n
MEASURED       = 16     # whole cycles averaged for every duty
PRESET_OFFSET  = 3      # codes below the interpolated 50 % code
PROBE_CODE     = 128
STEP           = "20p"

SAVED = ["clk_out", "frozen"] + [f"code{bit}" for bit in range(8)]


def environment(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise SystemExit(f"correct: SIGNOFF_{name} is not set")
    return value


def write_deck(path, header, netlist, fin, duty_in, vdd):
    top = (ROOT / "circuits/mundcc.spice").read_text().replace("$ROOT", str(ROOT))
    source = (ROOT / "benches/clock_source.spice").read_text()
    inits = "\n".join(f"vinit{bit} code_init{bit} 0 0" for bit in range(8))
    path.write_text(f"""correct: whole corrector from a preset code
.include {header}
.include {netlist}
{top}
{source}
vdd  vdd 0 {vdd}
vss  vss 0 0
ibias vdd ibias 50u
xsource clk_in_p clk_in_n clock_source fin={fin} duty={duty_in}
vrst rst_n 0 0
{inits}
vanalog analog_only 0 0
vhold   hold 0 0
cload clk_out 0 50f
xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ code_init0 code_init1 code_init2 code_init3 code_init4 code_init5 code_init6 code_init7
+ analog_only hold code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc
.options method=gear reltol=1e-4
.save {' '.join(SAVED)}
.end
""")


class Run:
    """The paused transient, read and steered between stretches."""

    def __init__(self, session, fin, vdd):
        self.session = session
        self.period = 1.0 / fin
        self.vdd = vdd
        self.now = 0.0
        self.started = False

    def advance(self, cycles, total):
        self.now += cycles * self.period
        first = None if self.started else f"tran {STEP} {total * self.period:.6e}"
        self.session.run_until(self.now, first=first)
        self.started = True

    def waveform(self, name):
        return self.session.vector("time"), self.session.vector(name)

    def duty(self, end=None):
        time_points, clock = self.waveform("clk_out")
        return duty.duty_pct(time_points, clock, self.vdd / 2, MEASURED, end=end)

    def set_code(self, code):
        for bit in range(8):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vinit{bit} dc = {level:.4f}")

    def release(self):
        self.session.command(f"alter vrst dc = {self.vdd:.4f}")


def interpolated_code(duty_probe, duty_end, end_code):
    """Code for 50 % on the straight line through the two probes."""
    if abs(duty_end - duty_probe) < 0.05:
        raise SystemExit(f"correct: the DAC moved the duty by {duty_end - duty_probe:.3f} points only")
    code = PROBE_CODE + (50.0 - duty_probe) * (end_code - PROBE_CODE) / (duty_end - duty_probe)
    return int(np.clip(round(code), 0, 255))


def freeze_cycle(run, release_time):
    """Input cycles from release to the rise of frozen, or None."""
    time_points, frozen = run.waveform("frozen")
    after = (time_points > release_time) & (frozen > run.vdd / 2)
    if not np.any(after):
        return None
    return int(np.ceil((time_points[np.argmax(after)] - release_time) / run.period))


def final_code(run):
    code = 0
    for bit in range(8):
        _, level = run.waveform(f"code{bit}")
        code |= int(level[-1] > run.vdd / 2) << bit
    return code


def write_trace(path, run, release_time):
    time_points, clock = run.waveform("clk_out")
    starts, highs, periods = duty.cycles(time_points, clock, run.vdd / 2)
    cycle = (starts - release_time) / run.period
    np.savetxt(path, np.column_stack([cycle, 100 * highs / periods]), fmt="%.4f",
               delimiter=",", header="cycle_from_release,duty_pct", comments="")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()

    fin = float(environment("FIN"))
    duty_in = float(environment("DUTY_IN"))
    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")

    deck = folder / "correct.cir"
    write_deck(deck, header, netlist, fin, duty_in, vdd)
    total = SETTLE_CYCLES + PROBE_CYCLES + LOAD_CYCLES + CLOSED_CYCLES
    start = time.process_time()

    session = Session(folder / "correct.log")
    session.source(deck)
    run = Run(session, fin, vdd)

    # Probes in reset
    run.set_code(PROBE_CODE)
    run.advance(SETTLE_CYCLES, total)
    duty_probe = run.duty()

    end_code = 255 if duty_in < 50 else 0
    run.set_code(end_code)
    run.advance(PROBE_CYCLES, total)
    duty_end = run.duty()

    preset = max(interpolated_code(duty_probe, duty_end, end_code) - PRESET_OFFSET, 0)
    run.set_code(preset)
    run.advance(LOAD_CYCLES, total)

    # Closed loop from release
    release_time = run.now
    run.release()
    run.advance(CLOSED_CYCLES, total)

    result = run.duty(end=release_time + CLOSED_CYCLES * run.period)
    frozen_at = freeze_cycle(run, release_time)
    write_trace(folder / "duty_trace.csv", run, release_time)

    print(f"probe_duty_pct = {duty_probe:.4f}")
    print(f"end_duty_pct = {duty_end:.4f}")
    print(f"preset_code = {preset}")
    print(f"final_code = {final_code(run)}")
    print(f"frozen = {0 if frozen_at is None else 1}")
    print(f"freeze_cycle = {CLOSED_CYCLES if frozen_at is None else frozen_at}")
    print(f"duty_pct = {result:.4f}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, duty.DutyError) as error:
        print(f"correct: {error}", file=sys.stderr)
        sys.exit(1)
