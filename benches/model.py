#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   loop model fed by block simulations at the corner
# ------------------------------------------------------------------------------
"""Calibration time and fine-tuning dither from the loop model.

The pump's gain and sense error, the comparator's offset and the forward
path's duty against code are simulated at the corner, and the model of
mundcc/model.py then runs the calibration from reset. Each code sweep is
the whole corrector held in reset, in its own ngspice process, because the
control library cannot be loaded twice in one process.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty                           # noqa: E402
from mundcc import model                          # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.corrector import PROBE_SETTLE, START_CYCLES, open_run, probe  # noqa: E402
from mundcc.spice import SpiceError, batch        # noqa: E402

# ==============================================================================
# Plan
# ==============================================================================
# At 2 GHz both codes of a carry into every bit give the steps, and codes 80
# and 176 the shape beyond them. Each carry is taken beside code 128, except
# bit 6, whose two carries lie 64 codes either side.
#
# A fixed edge shift is half the points at 1 GHz, so there the 2 GHz readings
# are halved about 50 % (within 0.2 point of a 1 GHz sweep at tt), and only
# the end codes, at which 2 GHz stops the clock, are read.

CAL_FIN        = 1e9
DITHER_FIN     = 2e9
CARRIES        = {0: [130], 1: [129], 2: [131], 3: [135], 4: [143], 5: [159], 6: [63, 191], 7: [127]}
CARRY_CODES    = {code + step for codes in CARRIES.values() for code in codes for step in (0, 1)}
SHAPE_CODES    = [64, 80, 128, 160, 176, 192]
SWEEP_CODES    = {
    DITHER_FIN: sorted(set(SHAPE_CODES) | CARRY_CODES),
    CAL_FIN:    [0, 255],
}
READ_CYCLES    = 2      # neighbouring cycles at a held code agree within 0.01 point

# code_init reaches the counter at the next div_clk edge, up to four cycles
# late, and the duty then settles with about 2 cycles at 2 GHz. A jump of 30
# codes still leaves 0.16 point after PROBE_SETTLE, as much as a step, so the
# first code of a carry pair, and any end code, waits longer after a jump.
STEP_SETTLE    = 12

# Pump windows as the logic runs them: mode, cp_boost, input cycles a window.
# They are simulated at 2 GHz only, to keep the bench within its time, and the
# same current and sense error serve at 1 GHz. The sense error there moves the
# settling code by a few codes, a few tens of ns of calibration time.
PUMP_WINDOWS   = [("coarse", 1, 16), ("fine", 0, 64)]
PUMP_DUTIES    = (48, 50, 52)   # a line through all three gives each window's figures
PUMP_RELEASE   = 5e-9   # the dump ends and cp_en rises, at one div_clk edge
C_INT          = 0.5e-12

# The jitter bench costs more than this bench's budget, so its largest
# estimate over tt, ss_cold and ff_hot (0.187 ps at ff_hot) stands in.
SIGMA_J        = 0.19e-12

# Comparator noise is not simulated. 0.5 mV rms is taken for the 4 um2 input
# pair, about a hundredth of a point through a fine window at 2 GHz.
SIGMA_N        = 0.5e-3


# ==============================================================================
# Block simulations
# ==============================================================================

def ngspice(folder, deck_name, text):
    """Run one batch deck in its own folder and return what it printed."""
    folder.mkdir(exist_ok=True)
    (folder / deck_name).write_text(text)
    return batch(folder, deck_name, "run.log")


def pump_deck(header, netlist, fin, boost, window_cycles, duty_pct):
    period = 1.0 / fin
    pumped = model.Window(window_cycles, 0.0, 0.0).N_int
    hold = PUMP_RELEASE + pumped * period
    strobe = hold + model.LOGIC_CYCLE * period
    return f"""model: charge pump over one window at {fin:g} Hz, {duty_pct} % clock
.include {header}
.include {netlist}
.param period = {period:.6e}
.param edge   = 30p

vdd vdd 0 {{vdd}}
vss vss 0 0
ibias vdd ibias 50u
xbias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* clock squared up by a two-stage driver into 50 fF, as in pump_sense
vclk clk_src 0 pulse(0 {{vdd}} 100p {{edge}} {{edge}} {{{duty_pct / 100}*period-edge}} {{period}})
xdrv1_n clk_mid clk_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv1_p clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrv2_n clk_out clk_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xdrv2_p clk_out clk_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xload_out clk_out vss cparasitic c=50f
xw_out    clk_out vss cparasitic c=6f

* window controls with the logic's 40 ps edges
vcp_en    cp_en    0 pwl(0 0 {PUMP_RELEASE:.6e} 0 {PUMP_RELEASE + 40e-12:.6e} {{vdd}} {hold:.6e} {{vdd}} {hold + 40e-12:.6e} 0)
vdump     dump     0 pwl(0 {{vdd}} {PUMP_RELEASE:.6e} {{vdd}} {PUMP_RELEASE + 40e-12:.6e} 0)
vcp_boost cp_boost 0 {{{boost}*vdd}}
vana_sel  ana_sel  0 0

xpump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n vcm_ref vb_cp vdd vss charge_pump
xw_cap_p  cap_p   vss cparasitic c=3f
xw_cap_n  cap_n   vss cparasitic c=3f
xw_ctrl_p vctrl_p vss cparasitic c=8f
xw_ctrl_n vctrl_n vss cparasitic c=8f
xw_cm     vcm_ref vss cparasitic c=4f

.control
set num_threads=1
tran 10p {strobe + 0.2e-9:.6e}
wrdata pump.txt v(clk_out) v(cap_p) v(cap_n)
quit 0
.endc
.end
""", hold, strobe


def pump_window(folder, header, netlist, vdd, fin, mode, boost, window_cycles):
    """Effective pump current and sense error of one window shape, as the model takes them.

    A line through the caps' differential at the strobe against the duty of
    whole clock cycles with interpolated crossings, from the three runs, gives
    the duty of clk_out at which the caps stand still (less 50 %), the gain,
    and the fixed charge that the line gives at 50 %. The model's sense error
    is the standing duty with its sign turned, the duty the pump reads less
    the duty of clk_out.
    """
    whole = []
    for duty_pct in PUMP_DUTIES:
        work = folder / f"pump_{mode}_{fin:.0e}_{duty_pct}"
        text, hold, strobe = pump_deck(header, netlist, fin, boost, window_cycles, duty_pct)
        ngspice(work, "pump.cir", text)
        time_points, clock = duty.read_wrdata(work / "pump.txt", 1)
        _, cap_p = duty.read_wrdata(work / "pump.txt", 2)
        _, cap_n = duty.read_wrdata(work / "pump.txt", 3)
        V_int = np.interp(strobe, time_points, cap_p - cap_n)
        _, highs, periods = duty.cycles(time_points, clock, vdd / 2, start=PUMP_RELEASE, end=hold)
        if highs.size < model.Window(window_cycles, 0.0, 0.0).N_int - 1:
            raise BenchError(f"the {mode} window at {duty_pct} % holds {highs.size} whole clock cycles")
        whole.append((100.0 * highs.sum() / periods.sum(), V_int))

    D, V = np.array(whole).T
    slope, at_50 = np.polyfit(D - 50.0, V, 1)
    if not slope < 0:
        raise BenchError(f"the {mode} window at {fin:g} Hz reads no duty error ({1e3 * V[0]:.1f} and "
                         f"{1e3 * V[-1]:.1f} mV at {D[0]:.2f} and {D[-1]:.2f} %)")
    still_pct = -at_50 / slope
    show(f"sense_{mode}_pct", still_pct)
    show(f"gain_{mode}_mv_per_pct", -1e3 * slope, ".2f")
    show(f"fixed_charge_{mode}_fc", 1e15 * C_INT * at_50, ".2f")
    show(f"fit_residual_{mode}_mv", 1e3 * float(np.max(np.abs(V - (at_50 + slope * (D - 50.0))))), ".2f")

    N_int = model.Window(window_cycles, 0.0, 0.0).N_int
    I_cp = -slope * 100.0 * C_INT / (2.0 * N_int / fin)
    return I_cp, -still_pct, still_pct


def comparator_offset(folder, header, netlist):
    """The comparator bench's bisection, its deck given the corner's models."""
    title, _, rest = (ROOT / "benches/comparator.sp").read_text().partition("\n")
    printed = ngspice(folder / "comparator", "comparator.cir",
                      f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    found = re.search(r"^offset_mv = (\S+)", printed, re.M)
    if not found:
        raise BenchError(f"the comparator bench found no offset; see {folder / 'comparator/run.log'}")
    return 1e-3 * float(found[1])


def code_sweep(fin):
    """Readings of one whole-corrector transient in reset, by a child process."""
    child = subprocess.run([sys.executable, __file__, "--sweep", f"{fin:g}"],
                           capture_output=True, text=True)
    if child.returncode != 0:
        raise BenchError(f"the code sweep at {fin:g} Hz failed: {child.stderr.strip()}")
    readings, toggling = {}, {}
    for code, value, toggles in re.findall(r"^reading (\d+) (\S+) (\d)$", child.stdout, re.M):
        readings[int(code)] = float(value)
        toggling[int(code)] = toggles == "1"
    if set(readings) != set(SWEEP_CODES[fin]):
        raise BenchError(f"the code sweep at {fin:g} Hz returned {len(readings)} of {len(SWEEP_CODES[fin])} codes")
    return readings, toggling


def sweep_child(fin):
    codes = SWEEP_CODES[fin]
    settles, previous = [], 0
    for code in codes:
        waits = (code + 1 in codes or code in (0, 255)) and abs(code - previous) > 2
        settles.append(STEP_SETTLE if waits else PROBE_SETTLE)
        previous = code
    total = START_CYCLES + sum(settles) + len(codes) * (READ_CYCLES + 1) + 1
    run, _ = open_run(f"sweep_{fin:.0e}", fin, 50, total, settings="step")
    run.advance(START_CYCLES)
    for code, settle in zip(codes, settles):
        value, toggles = probe(run, code, settle=settle, read=READ_CYCLES)
        print(f"reading {code} {value:.5f} {int(toggles)}", flush=True)
    return 0


# ==============================================================================
# DAC steps
# ==============================================================================

def local_gain(readings, toggling, code):
    """Duty per code over the span of running shape codes centred nearest `code`."""
    running = [shape for shape in SHAPE_CODES if toggling[shape]]
    spans = list(zip(running, running[1:]))
    if not spans:
        return None
    low, high = min(spans, key=lambda span: abs(0.5 * (span[0] + span[1]) - code))
    return (readings[high] - readings[low]) / (high - low)


def carry_steps(readings, toggling):
    """Duty step, local duty per code and whether it was read, at each carry.

    The carries into bit 6 lie 64 codes from the middle, and at a slow corner
    the 2 GHz clock stops at both. That step is then taken as one code's.
    """
    steps, gains, read = [], [], []
    for bit, candidates in CARRIES.items():
        usable = [code for code in candidates
                  if toggling[code] and toggling[code + 1] and local_gain(readings, toggling, code)]
        if usable:
            code = min(usable, key=lambda candidate: abs(readings[candidate] - 50.0))
            gains.append(local_gain(readings, toggling, code))
            steps.append(readings[code + 1] - readings[code])
        elif bit == 6 and local_gain(readings, toggling, candidates[-1]):
            gains.append(local_gain(readings, toggling, candidates[-1]))
            steps.append(gains[-1])
        else:
            raise BenchError(f"no carry into bit {bit} was read with the clock running")
        read.append(bool(usable))
    return np.array(steps), np.array(gains), read


# ==============================================================================
# Main
# ==============================================================================

def show(name, value, form=".4f"):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:{form}}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", type=float, help=argparse.SUPPRESS)
    parser.add_argument("--save", type=Path, help="loop parameters of each frequency as JSON (default loops.json)")
    arguments = parser.parse_args()
    if arguments.sweep:
        return sweep_child(arguments.sweep)

    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    start = time.process_time()

    # Sense path
    windows = {mode: pump_window(folder, header, netlist, vdd, DITHER_FIN, mode, boost, window_cycles)
               for mode, boost, window_cycles in PUMP_WINDOWS}
    show("sense_difference_pct", windows["coarse"][2] - windows["fine"][2])
    V_os = comparator_offset(folder, header, netlist)

    # Forward path
    sweeps = {fin: code_sweep(fin) for fin in (DITHER_FIN, CAL_FIN)}
    readings, toggling = sweeps[DITHER_FIN]
    for code in readings:
        if toggling[code]:
            sweeps[CAL_FIN][0][code] = 50.0 + 0.5 * (readings[code] - 50.0)
            sweeps[CAL_FIN][1][code] = True
    for fin in (CAL_FIN, DITHER_FIN):
        readings, toggling = sweeps[fin]
        for code in sorted(readings):
            note = "" if toggling[code] else " (clock stopped or dropping pulses)"
            if fin == CAL_FIN and code not in SWEEP_CODES[CAL_FIN]:
                note = " (halved from 2 GHz)"
            print(f"{fin / 1e9:g} GHz code {code:3d}: {readings[code]:7.3f} %{note}", flush=True)

    steps, k_code, read = carry_steps(*sweeps[DITHER_FIN])
    weights = model.bit_weights(steps, k_code)

    loops = {}
    for fin in (CAL_FIN, DITHER_FIN):
        readings, toggling = sweeps[fin]
        loops[fin] = model.Loop(
            f_in=fin,
            D_code=model.forward_table(readings, toggling, weights),
            coarse=model.coarse_window(*windows["coarse"][:2]),
            fine=model.fine_window(*windows["fine"][:2]),
            C_int=C_INT, V_os=V_os, sigma_n=SIGMA_N, sigma_j=SIGMA_J)

    # Parameters taken
    for mode in ("coarse", "fine"):
        window = getattr(loops[DITHER_FIN], mode)
        show(f"i_cp_{mode}_ua", 1e6 * window.I_cp, ".2f")
        show(f"e_sense_{mode}_pct", window.e_sense)
        for fin in (CAL_FIN, DITHER_FIN):
            show(f"gain_{mode}_{fin / 1e9:g}g_mv_per_pct", loops[fin].gain_mv_per_point(window), ".2f")
    show("v_os_mv", 1e3 * V_os, ".3f")
    show("sigma_n_mv", 1e3 * SIGMA_N, ".2f")
    show("sigma_j_ps", 1e12 * SIGMA_J, ".3f")
    for bit in range(8):
        if read[bit]:
            show(f"carry_step_{bit}_pct", steps[bit])
        show(f"carry_{bit}_read", int(read[bit]), "d")
        show(f"bit_weight_{bit}_lsb", weights[bit], ".3f")
    show("k_code_2g_pct", float(np.median(k_code)))

    # Parameters for the agreement bench and the model's own sweeps
    saved = arguments.save or folder / "loops.json"
    saved.write_text(json.dumps({f"{fin:g}": model.to_dict(loop) for fin, loop in loops.items()}))

    # Figures
    show("cal_time_us", model.cal_time_us(loops[CAL_FIN]), ".3f")
    show("dither_pp_pct", model.dither_pp_pct(loops[DITHER_FIN]))
    children = os.times()
    show("cpu_s", time.process_time() - start + children.children_user + children.children_system, ".1f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, duty.DutyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
