# ------------------------------------------------------------------------------
# corrector.py   the whole corrector's deck and its paused run
# ------------------------------------------------------------------------------
"""The whole corrector in one transient that a bench pauses, reads and steers.

The correct bench, the code sweep and the model bench's transistor sweeps
share this deck: the extracted core with its clock source, rst_n asserted by
an edge, code_init driven by sources the bench alters while the run is
paused, and clk_out loaded by 50 fF. The code in reset is exactly code_init
and the analog control sits at neutral.
"""

from pathlib import Path

import numpy as np

from mundcc import duty
from mundcc.bench import environment
from mundcc.spice import Session

ROOT = Path(__file__).resolve().parents[1]

# A new code_init reaches the counter at the next rising edge of div_clk, at
# most four input cycles later. A probe waits six cycles from code_init
# whatever the phase of div_clk: two cycles after the counter took a jump of
# 64 codes the duty still read 0.95 point short (design notes 1.43).
START_CYCLES   = 6      # reset asserted, prescaler running, first code loaded
PROBE_SETTLE   = 6      # from a new code_init to the first cycle read
PROBE_READ     = 4      # whole cycles read for each probe, one prescaler period
STEP           = "20p"  # print step of tran
RAMP_TIME      = 1e-6   # vdd and ibias from zero to their values, when ramped

SAVED = ["clk_out", "frozen"] + [f"code{bit}" for bit in range(8)]


# Simulator settings. A duty read against the 2-point window of the duty rows
# takes the trapezoidal rule, which gives the typical run's figure of a run at
# reltol = 1e-4 in a quarter of its CPU time. A duty step between neighbouring
# codes takes Gear's rule, because the trapezoidal settings moved the largest
# step at ff_hot, 2 GHz from 0.33 to 0.46 point (design notes 1.36). One
# code's step at 2 GHz takes reltol = 1e-4 (design notes 1.41); at those
# tolerances the operating point at ss_cold, -40 C failed until every node
# had a shunt to ground (rshunt). Every setting takes 1e9 ohm, 1 nA a volt,
# with which gmin stepping converges at ff_hot and ff, -40 C with mismatch
# (it failed there with 1e12 ohm); its time constant on the pump's caps is
# 0.5 ms. The deck keeps ngspice's own Sparse solver: under KLU the operating
# point of ff, -40 C with mismatch met singular matrices at the resistors'
# inner nodes in every stepping, and the typical run takes the same CPU time
# and reads the same duty and code on either solver (design notes 1.50).
SETTINGS = {
    "duty": "method=trap reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e9",
    "step": "method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9",
    "carry": "method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e9",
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
.options {SETTINGS[settings]}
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

    def duty(self, start, count, end=None):
        """Duty of the last `count` whole cycles between start and end (now)."""
        time_points, clock = self.waveform("clk_out")
        return duty.duty_pct(time_points, clock, self.vdd / 2, count, start=start,
                             end=self.now if end is None else end)

    def set_code(self, code):
        for bit in range(8):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vinit{bit} dc = {level:.4f}")

    def release(self):
        self.session.command(f"alter vrelease dc = {self.vdd:.4f}")

    def freeze_cycle(self, release_time):
        """Input cycles from release to the rise of frozen, or None."""
        time_points, frozen = self.waveform("frozen")
        after = (time_points > release_time) & (frozen > self.vdd / 2)
        if not np.any(after):
            return None
        return int(np.ceil((time_points[np.argmax(after)] - release_time) / self.period))

    def code(self):
        """The counter's present code."""
        code = 0
        for bit in range(8):
            _, level = self.waveform(f"code{bit}")
            code |= int(level[-1] > self.vdd / 2) << bit
        return code

    def write_trace(self, path, release_time):
        """Duty and code of every whole cycle of clk_out after release."""
        time_points, clock = self.waveform("clk_out")
        starts, highs, periods = duty.cycles(time_points, clock, self.vdd / 2, start=release_time)
        cycle = (starts - release_time) / self.period

        # Code at the start of each cycle
        code = np.zeros(starts.size, dtype=int)
        for bit in range(8):
            bit_time, level = self.waveform(f"code{bit}")
            code |= (np.interp(starts, bit_time, level) > self.vdd / 2).astype(int) << bit

        np.savetxt(path, np.column_stack([cycle, 100 * highs / periods, code]), fmt=["%.4f", "%.4f", "%d"],
                   delimiter=",", header="cycle_from_release,duty_pct,code", comments="")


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
    # serves every setting above (design notes 1.36).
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
