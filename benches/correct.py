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
from mundcc.spice import Session, SpiceError  # noqa: E402

# ==============================================================================
# Run plan, in input cycles
# ==============================================================================
# A new code_init reaches the counter at the next rising edge of div_clk, at
# most four input cycles later, and the DAC settles within two more.

START_CYCLES   = 6      # reset asserted, prescaler running, first code loaded
PROBE_SETTLE   = 6      # from a new code_init to the first cycle read
PROBE_READ     = 4      # whole cycles read for each probe, one prescaler period
BRACKET        = 2      # search stops when the bracket is this many codes wide
PRESET_OFFSET  = 3      # codes below the 50 % code
LOAD_CYCLES    = 6      # preset loaded in reset before release
CLOSED_CYCLES  = 400    # from release of rst_n
MEASURED       = 16     # whole cycles of the closing figure
STEP           = "20p"

# Supply ramp, in seconds and input cycles
RAMP_TIME      = 1e-6   # vdd and ibias from zero to their values
RESET_TIME     = 2e-6   # minimum reset time after both are valid
RAMP_CLOSED    = 800    # from release of rst_n
AFTER_FREEZE   = 200    # cycles between frozen and the cycles read

# Largest time step of the ramp. Before the clock starts nothing switches, and
# once it runs the clock's edges set the step (a 50 ps limit moved the typical
# correct run by 0.01 point and saved no time). With 200 ps the transient
# stopped at 2.79 us, in reset before the clock starts, on "timestep too
# small" (design notes 1.42); 150 ps ran through.
RAMP_STEP      = "150p"

SAVED = ["clk_out", "frozen"] + [f"code{bit}" for bit in range(8)]


# Simulator settings. A duty read against the 2-point window of the duty rows
# takes the trapezoidal rule, which gives the typical run's figure of a run at
# reltol = 1e-4 in a quarter of its CPU time. A duty step between neighbouring
# codes takes Gear's rule, because the trapezoidal settings moved the largest
# step at ff_hot, 2 GHz from 0.33 to 0.46 point (design notes 1.36). One
# code's step at 2 GHz takes reltol = 1e-4 (design notes 1.41); at those
# tolerances the operating point at ss_cold, -40 C failed until every node
# had 1e12 ohm to ground (rshunt, 1 pA a volt).
SETTINGS = {
    "duty": "method=trap reltol=1e-3 abstol=1e-9 vntol=1e-4",
    "step": "method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5",
    "carry": "method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12",
}


def write_deck(path, header, netlist, fin, duty_in, vdd, clock_delay=None, settings="duty"):
    top = (ROOT / "circuits/mundcc.spice").read_text().replace("$ROOT", str(ROOT))
    source = (ROOT / "benches/clock_source.spice").read_text()
    inits = "\n".join(f"vinit{bit} code_init{bit} 0 0" for bit in range(8))
    if clock_delay is None:
        supplies = f"vdd  vdd 0 {vdd}\nibias vdd ibias 50u"
        clock = f"xsource clk_in_p clk_in_n clock_source fin={fin} duty={duty_in}"
    else:
        supplies = (f"vdd  vdd 0 pwl(0 0 {RAMP_TIME:.6e} {vdd})\n"
                    f"ibias vdd ibias pwl(0 0 {RAMP_TIME:.6e} 50u)")
        clock = f"xsource clk_in_p clk_in_n clock_source fin={fin} duty={duty_in} delay={clock_delay:.6e}"
    path.write_text(f"""correct: whole corrector from a preset code
.include {header}
.include {netlist}
{top}
{source}
{supplies}
vss  vss 0 0
{clock}

* rst_n is asserted by a falling edge just after the start, because the logic
* only evaluates on an input event. vrelease lifts it at release.
vassert rst_assert 0 pwl(0 {vdd} 20p {vdd} 60p 0)
vrelease rst_n rst_assert 0
{inits}
vanalog analog_only 0 0
vhold   hold 0 0
cload clk_out 0 50f
xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ code_init0 code_init1 code_init2 code_init3 code_init4 code_init5 code_init6 code_init7
+ analog_only hold code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc
.options {SETTINGS[settings]} klu
.save {' '.join(SAVED)}
.end
""")


class Run:
    """The paused transient, read and steered between stretches."""

    def __init__(self, session, fin, vdd, total_cycles):
        self.session = session
        self.period = 1.0 / fin
        self.vdd = vdd
        self.total = total_cycles
        self.now = 0.0
        self.started = False
        self.largest_step = None

    def advance(self, cycles):
        self.advance_to(self.now + cycles * self.period)

    def advance_to(self, moment):
        self.now = moment
        limit = f" 0 {self.largest_step}" if self.largest_step else ""
        first = None if self.started else f"tran {STEP} {self.total * self.period:.6e}{limit}"
        self.session.run_until(self.now, first=first)
        self.started = True

    def waveform(self, name):
        return self.session.vector("time"), self.session.vector(name)

    def duty(self, start, count):
        time_points, clock = self.waveform("clk_out")
        return duty.duty_pct(time_points, clock, self.vdd / 2, count, start=start, end=self.now)

    def set_code(self, code):
        for bit in range(8):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vinit{bit} dc = {level:.4f}")

    def release(self):
        self.session.command(f"alter vrelease dc = {self.vdd:.4f}")


def high_fraction(run, start):
    """Share of the time from start to now that clk_out spends high, in %."""
    time_points, clock = run.waveform("clk_out")
    return duty.high_share_pct(time_points, clock, run.vdd / 2, start=start, end=run.now)


def open_run(name, fin, duty_in, total_cycles, clock_delay=None, settings="duty"):
    """The whole corrector's deck written, sourced and ready to run."""
    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    deck = folder / f"{name}.cir"
    write_deck(deck, environment("HEADER"), environment("NETLIST"), fin, duty_in, vdd, clock_delay, settings)

    session = Session(folder / f"{name}.log")
    # ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices; 2
    # is part of both settings above (design notes 1.36).
    session.command("set xtrtol=2")
    session.source(deck)
    return Run(session, fin, vdd, total_cycles), folder


def probe(run, code, settle=PROBE_SETTLE, read=PROBE_READ):
    """Duty at one code in reset, read only after the code has settled.

    A code that stops the clock, or lets it drop pulses, reads as the share of
    time that clk_out spends high, so the search still knows which side of
    50 % it is on. Such a reading is marked as not toggling.
    """
    run.set_code(code)
    start = run.now + settle * run.period
    run.advance(settle + read + 1)
    try:
        return run.duty(start, read), True
    except duty.DutyError:
        return high_fraction(run, start), False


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
    starts, highs, periods = duty.cycles(time_points, clock, run.vdd / 2, start=release_time)
    cycle = (starts - release_time) / run.period

    # Code at the start of each cycle
    code = np.zeros(starts.size, dtype=int)
    for bit in range(8):
        bit_time, level = run.waveform(f"code{bit}")
        code |= (np.interp(starts, bit_time, level) > run.vdd / 2).astype(int) << bit

    np.savetxt(path, np.column_stack([cycle, 100 * highs / periods, code]), fmt=["%.4f", "%.4f", "%d"],
               delimiter=",", header="cycle_from_release,duty_pct,code", comments="")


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

    frozen_at = freeze_cycle(run, release_time)
    read_from = closed - MEASURED - 1
    if ramp and (frozen_at is None or frozen_at > read_from - AFTER_FREEZE):
        raise BenchError(f"the code froze at cycle {frozen_at}, too late for a reading "
                         f"{AFTER_FREEZE} cycles after it within {closed} cycles")
    result = run.duty(release_time + read_from * run.period, MEASURED)
    write_trace(folder / "duty_trace.csv", run, release_time)

    for index, (code, reading, toggling) in enumerate(probes):
        note = "" if toggling else " (clock stopped or dropping pulses, share of time high)"
        print(f"probe {index}: code {code} duty {reading:.3f} %{note}")
    print(f"bracket_low_code = {low}")
    print(f"bracket_high_code = {high}")
    print(f"preset_code = {preset}")
    print(f"final_code = {final_code(run)}")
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
