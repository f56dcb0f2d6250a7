#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter.py   additive jitter of the forward path
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                      # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.spice import Session, SpiceError  # noqa: E402

# ==============================================================================
# Run plan
# ==============================================================================

INPUT_DUTIES   = (35, 65)
SETTLE_CYCLES  = 6      # clock start-up from the operating point
MEASURED       = 16     # whole cycles after settling, for duty and slew
CYCLES         = SETTLE_CYCLES + MEASURED + 1
SEARCH_STEP    = "5p"
SLEW_STEP      = "2p"   # within 2 % of the slew at 0.5 ps steps
INPUT_CM       = 0.8
NOISE_SWEEP    = "dec 50 1meg 5g"
DA_SPAN        = 0.4    # stage 1 input search, volts either side of zero
LC_SPAN        = 0.2    # stage 2 input search
LC_FINE        = 2e-3   # refined stage 2 search, either side of the coarse crossing
DA_TOLERANCE   = 1e-3   # da_p - da_n left at the bias point
LC_TOLERANCE   = 1e-3   # amp_a - amp_b left at the bias point

CODE_BITS = 8
SAVED     = ["clk_out", "da_p", "da_n"]



# ==============================================================================
# Decks
# ==============================================================================

def wire_loads():
    """Estimated wire loads of the top cell, by net."""
    text = (ROOT / "circuits/mundcc.spice").read_text()
    return {match[1]: match[2] for match in re.finditer(r"^xw_\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", text, re.M)}


def wire(loads, net, name=None):
    if net not in loads:
        raise BenchError(f"circuits/mundcc.spice gives no wire load for {net}")
    return f"xw_{name or net} {name or net} vss cparasitic c={loads[net]}"


def common_part(header, netlist, loads):
    codes = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(CODE_BITS))
    code_nets = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    code_wires = "\n".join(wire(loads, f"code{bit}") for bit in range(CODE_BITS))
    return f"""
.include {header}
{chr(10).join(f".include {path}" for path in netlist)}

vdd   vdd 0 {{vdd}}
vss   vss 0 0
ibias vdd ibias 50u
xbias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* The frozen loop holds vctrl_p and vctrl_n on its caps or ties both to
* vcm_ref, so neither adds differential noise and plain sources stand in.
vctrl_p vctrl_p 0 {{0.6*vdd}}
vctrl_n vctrl_n 0 {{0.6*vdd}}

{codes}
xdac {code_nets} vdac_p vdac_n vb_dac vdd vss current_dac

xamp  clk_in_p clk_in_n vctrl_p vctrl_n vdac_p vdac_n da_p da_n vb_da vdd vss duty_amp
xconv da_p da_n clk_out vb_lc vdd vss level_converter
cload clk_out 0 50f

{wire(loads, "clk_in_p")}
{wire(loads, "clk_in_n")}
{wire(loads, "vctrl_p")}
{wire(loads, "vctrl_n")}
{wire(loads, "vdac_p")}
{wire(loads, "vdac_n")}
{wire(loads, "clk_out")}
{code_wires}
"""


def write_forward_deck(path, header, netlist, loads, fin, duty_in):
    source = (ROOT / "benches/clock_source.spice").read_text()
    path.write_text(f"""jitter: forward path at a static code, {duty_in} % input
{common_part(header, netlist, loads)}
{source}
xsource clk_in_p clk_in_n clock_source fin={fin:g} duty={duty_in}

.save {' '.join(SAVED)}
.end
""")


def write_noise_deck(path, header, netlist, loads):
    path.write_text(f"""jitter: stage noise at the crossing bias
{common_part(header, netlist, loads)}
* stage 1 input, noiseless but for the 50 ohm source resistors
vcm   cm   0 {INPUT_CM}
vdiff diff 0 dc 0 ac 1
esrc_p src_p cm diff 0 0.5
esrc_n src_n cm diff 0 -0.5
rsrc_p src_p clk_in_p 50
rsrc_n src_n clk_in_n 50

* stage 2 alone, from noiseless sources
vlc_cm   lc_cm   0 {{0.6*vdd}}
vlc_diff lc_diff 0 dc 0 ac 1
elc_p lc_p lc_cm lc_diff 0 0.5
elc_n lc_n lc_cm lc_diff 0 -0.5
xconv_alone lc_p lc_n lc_out vb_lc vdd vss level_converter
cload_alone lc_out 0 50f
{wire(loads, "clk_out", "lc_out")}

* KLU gives wrong .noise results, so the Sparse solver is asked for
.options sparse
.end
""")


# ==============================================================================
# Code search
# ==============================================================================

class Probe:
    """One transient at a static code."""

    def __init__(self, code, duty_pct, stopped, time, clock, da_diff):
        self.code = code
        self.duty_pct = duty_pct
        self.stopped = stopped
        self.time = time
        self.clock = clock
        self.da_diff = da_diff


def set_code(session, code, vdd):
    for bit in range(CODE_BITS):
        level = vdd if (code >> bit) & 1 else 0.0
        session.command(f"alter vcode{bit} dc = {level:.4f}")


def probe(session, code, vdd, period, step=SEARCH_STEP):
    set_code(session, code, vdd)
    session.command(f"tran 1p {CYCLES * period:.6e} 0 {step}")
    time = session.vector("time")
    clock = session.vector("clk_out")
    da_diff = session.vector("da_p") - session.vector("da_n")
    session.command("destroy all")

    # A code that stops the clock reads as the level it stopped at, so the
    # bisection still knows which side of 50 % it is on.
    try:
        value = duty.duty_pct(time, clock, vdd / 2, MEASURED, start=SETTLE_CYCLES * period)
        stopped = False
    except duty.DutyError:
        value, stopped = (100.0 if clock[-1] > vdd / 2 else 0.0), True
    return Probe(code, value, stopped, time, clock, da_diff)


def frozen_code(session, vdd, period):
    """Fine transient at the code nearest 50 % duty, found by bisection."""
    start = probe(session, 0, vdd, period)
    end = probe(session, 2 ** CODE_BITS - 1, vdd, period)
    if (start.duty_pct - 50) * (end.duty_pct - 50) > 0:
        raise BenchError(f"no code gives 50 %: code {start.code} gives {start.duty_pct:.2f} %, "
                         f"code {end.code} gives {end.duty_pct:.2f} %")

    while end.code - start.code > 1:
        middle = probe(session, (start.code + end.code) // 2, vdd, period)
        if (middle.duty_pct - 50) * (start.duty_pct - 50) > 0:
            start = middle
        else:
            end = middle

    code = min((start, end), key=lambda candidate: abs(candidate.duty_pct - 50)).code
    best = probe(session, code, vdd, period, SLEW_STEP)
    if best.stopped:
        raise BenchError(f"code {code}, nearest 50 %, stops the clock")
    return best


def slew(time, value, level, start):
    """Slope at the crossings of `level` after `start`, slower edge direction, in V/s."""
    keep = time >= start
    time, value = time[keep], value[keep]
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    slope = np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))
    rising = above[index + 1]
    if not rising.any() or rising.all():
        raise BenchError("the transient has no rising or no falling crossing to read a slew from")
    return min(slope[rising].mean(), slope[~rising].mean())


# ==============================================================================
# Crossing bias and noise
# ==============================================================================

def zero_crossing(sweep, value):
    """Sweep value where `value` passes zero, nearest the middle of the sweep."""
    index = np.flatnonzero(np.sign(value[1:]) != np.sign(value[:-1]))
    if index.size == 0:
        raise BenchError(f"no crossing between {sweep[0]:g} and {sweep[-1]:g} V")
    middle = 0.5 * (sweep[0] + sweep[-1])
    at = index[np.argmin(np.abs(sweep[index] - middle))]
    fraction = value[at] / (value[at] - value[at + 1])
    return sweep[at] + fraction * (sweep[at + 1] - sweep[at])


def sweep(session, source, low, high, step, node_value):
    session.command(f"dc {source} {low:.6e} {high:.6e} {step:.6e}")
    values = node_value()
    swept = session.vector("v-sweep")
    session.command("destroy all")
    return zero_crossing(swept, values)


def integrated_noise(session, output, source, referred):
    session.command(f"noise {output} {source} {NOISE_SWEEP}")
    total = session.vector(f"{referred}_total")
    session.command("destroy all")
    return float(total[0])


def stage_noise(session, code, vdd):
    """Noise of each stage at its crossing bias at da_p - da_n, V rms."""
    set_code(session, code, vdd)

    def difference():
        return session.vector("da_p") - session.vector("da_n")

    def balance():
        return session.vector("xconv_alone.amp_a") - session.vector("xconv_alone.amp_b")

    # Stage 1 bias: da_p = da_n
    da_input = sweep(session, "vdiff", -DA_SPAN, DA_SPAN, 1e-3, difference)
    session.command(f"alter vdiff dc = {da_input:.6e}")
    session.command("op")
    da_p, da_n = float(session.vector("da_p")[0]), float(session.vector("da_n")[0])
    session.command("destroy all")
    if abs(da_p - da_n) > DA_TOLERANCE:
        raise BenchError(f"da_p - da_n is {1e3 * (da_p - da_n):.2f} mV at the stage 1 bias")

    # Stage 2 bias: its two amplifiers balanced, input at the common mode of stage 1
    session.command(f"alter vlc_cm dc = {0.5 * (da_p + da_n):.6e}")
    coarse = sweep(session, "vlc_diff", -LC_SPAN, LC_SPAN, 1e-3, balance)
    lc_input = sweep(session, "vlc_diff", coarse - LC_FINE, coarse + LC_FINE, 1e-6, balance)
    session.command(f"alter vlc_diff dc = {lc_input:.6e}")
    session.command("op")
    left = float(balance()[0])
    session.command("destroy all")
    if abs(left) > LC_TOLERANCE:
        raise BenchError(f"amp_a - amp_b is {1e3 * left:.3f} mV at the stage 2 bias")

    # The converter's latches are bistable, so it has no static crossing bias.
    # Its noise is taken at the outputs of its two amplifiers, which come
    # before the latches, and referred to its input. The latches and the
    # driver switch on full-swing edges and are left out of this estimate.
    start = len(session.lines)
    da_noise = integrated_noise(session, "v(da_p,da_n)", "vdiff", "onoise")
    lc_noise = integrated_noise(session, "v(xconv_alone.amp_a,xconv_alone.amp_b)", "vlc_diff", "inoise")
    if any("KLU" in line for line in session.lines[start:]):
        raise BenchError("the noise analyses ran on KLU, which gives wrong .noise results")
    return da_input, lc_input, da_noise, lc_noise


# ==============================================================================
# Main
# ==============================================================================

def show(name, value, form=".6g"):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:{form}}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Additive jitter of the forward path")
    parser.add_argument("--stage", choices=("duty_amp", "level_converter"),
                        help="judge one stage alone (default: both, added in power)")
    stage = parser.parse_args().stage

    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), [environment("NETLIST")]

    # A drawn stage is judged alone, so the bias and the DAC that feed it
    # are fixtures taken from their schematics, not cells under sign-off.
    if stage:
        netlist += [ROOT / "circuits/bias.spice", ROOT / "circuits/current_dac.spice"]
    fin = float(os.environ.get("SIGNOFF_FIN") or 2e9)
    period = 1.0 / fin
    loads = wire_loads()

    session = Session(folder / "jitter.log")
    session.command("set num_threads=1")

    forward = {duty_in: folder / f"forward_{duty_in}.cir" for duty_in in INPUT_DUTIES}
    for duty_in, deck in forward.items():
        write_forward_deck(deck, header, netlist, loads, fin, duty_in)
    noise_deck = folder / "noise.cir"
    write_noise_deck(noise_deck, header, netlist, loads)

    worst = 0.0
    for duty_in in INPUT_DUTIES:

        # Frozen code and slew
        session.source(forward[duty_in])
        best = frozen_code(session, vdd, period)
        session.command("remcirc")
        da_slew = slew(best.time, best.da_diff, 0.0, SETTLE_CYCLES * period)

        # Stage noise at that code
        session.source(noise_deck)
        da_input, lc_input, da_noise, lc_noise = stage_noise(session, best.code, vdd)
        session.command("remcirc")

        da_jitter = da_noise / da_slew
        lc_jitter = lc_noise / da_slew
        total = {"duty_amp": da_jitter, "level_converter": lc_jitter}.get(stage, math.hypot(da_jitter, lc_jitter))
        worst = max(worst, total)

        show(f"code_{duty_in}", best.code, "d")
        show(f"duty_{duty_in}_pct", best.duty_pct, ".4f")
        show(f"da_slew_{duty_in}_v_per_ps", 1e-12 * da_slew, ".5f")
        show(f"da_input_{duty_in}_mv", 1e3 * da_input, ".3f")
        show(f"da_noise_{duty_in}_uv", 1e6 * da_noise, ".2f")
        show(f"da_jitter_{duty_in}_ps", 1e12 * da_jitter, ".5f")
        show(f"lc_input_{duty_in}_mv", 1e3 * lc_input, ".4f")
        show(f"lc_noise_{duty_in}_uv", 1e6 * lc_noise, ".2f")
        show(f"lc_jitter_{duty_in}_ps", 1e12 * lc_jitter, ".5f")
        show(f"rms_{duty_in}_ps", 1e12 * total, ".5f")

    show("rms_ps", 1e12 * worst, ".5f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, duty.DutyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
