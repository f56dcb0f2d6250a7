#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cmfb.py   loop gain of the charge pump's common-mode feedback
# ------------------------------------------------------------------------------
"""Phase margin of the pump's CMFB loop, by double injection at the node gate."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.spice import SpiceError, batch       # noqa: E402

# ==============================================================================
# Run plan and limits of the operating point
# ==============================================================================

SWEEP        = "dec 50 1k 10g"
PAIR_GATE    = "30f"     # analog pair of duty_amp, one side
SERVO_GM     = 1         # siemens, per volt of error
SERVO_TAU    = 1e9       # seconds, far below the CMFB loop in frequency
HELD_LIMIT   = 1e-3      # error left by either servo, volts

# cp_boost level, as a fraction of vdd
CASES = [("run", 0), ("boost", 1)]

OP_NODES = ["cap_p", "cap_n", "vcm_ref", "gate", "cm_out"]
SATURATED = ["xload_p", "xload_n"]
PARK_NETS = ["park_p", "park_n"]



# ==============================================================================
# Deck
# ==============================================================================

def broken_pump(netlist):
    """charge_pump as charge_pump_cmfb, load gates on their own port.

    The loads' gates are moved to gate_load in a copy of the subcircuit, so
    the injection sources sit between the diode and the loads and each side
    still loads the other. circuits/charge_pump.spice is left as it is.
    """
    match = re.search(r"^\.subckt\s+charge_pump\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError("charge_pump is not in the netlist")
    lines = match.group(0).splitlines()

    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in ("xload_p", "xload_n"):
            if fields[2] != "gate":
                raise BenchError(f"{fields[0]} has its gate on {fields[2]}, not on gate")
            fields[2] = "gate_load"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != 2:
        raise BenchError(f"found {moved} of the two loads xload_p and xload_n")

    # The window flip-flops have no state at an operating point. Each side is
    # held running, as in the analog phase, by tying its park net low and
    # leaving what drives it on a net of its own.
    tied = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 1 and fields[1] in PARK_NETS:
            tied.add(fields[1])
            fields[1] = f"{fields[1]}_held"
            lines[index] = " ".join(fields)
    if tied != set(PARK_NETS):
        raise BenchError(f"found drivers of {', '.join(sorted(tied)) or 'none'} of {', '.join(PARK_NETS)}")
    lines[-1:-1] = [f"vtie_{net} {net} vss 0" for net in PARK_NETS]

    lines[0] = re.sub(r"^\.subckt\s+charge_pump\b", ".subckt charge_pump_cmfb", lines[0], flags=re.I)
    end = 1
    while lines[end].startswith("+"):
        end += 1
    lines.insert(end, "+ gate gate_load")
    return "\n".join(lines)


def pmos(name):
    return f"@n.xpump.{name}.nsg13_lv_pmos"


def wire_loads():
    text = (ROOT / "circuits/mundcc.spice").read_text()
    return {match[1]: match[2] for match in re.finditer(r"^xw_\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", text, re.M)}


def case_plan(case, boost, vdd):
    """Control lines of one case: its operating points, then both injections."""
    voltages = " ".join(f"v({node})" for node in OP_NODES)
    devices = "\n".join(f"print {path}[vds] {path}[vdss] {path}[ids]" for path in map(pmos, SATURATED))
    return f"""
alter vboost dc={boost * vdd:.6f}
alter vinj acmag=1
alter iinj acmag=0

echo case {case}_free
alter gcm_p gain=0
alter gcm_n gain=0
op
print v(cap_p) v(cap_n)
echo case {case}
alter gcm_p gain={SERVO_GM}
alter gcm_n gain={SERVO_GM}
op
print {voltages}
{devices}
ac {SWEEP}
wrdata {case}_voltage.txt v(gate) v(gate_load)
alter vinj acmag=0
alter iinj acmag=1
ac {SWEEP}
wrdata {case}_current.txt i(vinj)
"""


def write_deck(path, header, netlist, vdd):
    loads = wire_loads()
    pump = broken_pump(Path(netlist).read_text())
    plans = "".join(case_plan(case, boost, vdd) for case, boost in CASES)

    path.write_text(f"""cmfb: common-mode loop of the charge pump, broken at the load gates
.include {header}
.include {netlist}
{pump}

vdd   vdd 0 {{vdd}}
vss   vss 0 0
ibias vdd ibias 50u
xbias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* pump integrating in the analog phase
vcp_en  cp_en    0 {{vdd}}
vboost  cp_boost 0 0
vdump   dump     0 0
vana    ana_sel  0 {{vdd}}

* steering
* clk_out is held high, so one side sinks its tail current as it does in each
* half cycle of the clock.
vclk clk_out 0 {{vdd}}

* operating-point servos
* The differential mode integrates with no DC feedback of its own, so an ideal
* servo from cap_p - cap_n moves the excess current from one cap to the other.
* A second servo holds the common mode at vcm_ref with an equal current on
* both caps, because the static pump misses the switching charge that the
* replicas are sized for and would leave the sense pair steered to one side.
* Both poles sit far below the AC sweep, so they set the operating point only.
ediff    diff_in  0 cap_p cap_n 1
rdiff    diff_in  diff_out 1
cdiff    diff_out 0 {SERVO_TAU}
gdiff_p  cap_p    0 diff_out 0 {SERVO_GM}
gdiff_n  0        cap_n diff_out 0 {SERVO_GM}
ecm      cm_in    0 vol='(v(cap_p) + v(cap_n))/2 - v(vcm_ref)'
rcm      cm_in    cm_out 1
ccm      cm_out   0 {SERVO_TAU}
gcm_p    cap_p    0 cm_out 0 {SERVO_GM}
gcm_n    cap_n    0 cm_out 0 {SERVO_GM}

xpump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n vcm_ref vb_cp vdd vss
+ gate gate_load charge_pump_cmfb

* loop break
vinj gate_load gate dc 0 ac 1
iinj 0 gate_load dc 0 ac 0

* analog pair gates and wires
xg_p      vctrl_p vss cparasitic c={PAIR_GATE}
xg_n      vctrl_n vss cparasitic c={PAIR_GATE}
xw_ctrl_p vctrl_p vss cparasitic c={loads["vctrl_p"]}
xw_ctrl_n vctrl_n vss cparasitic c={loads["vctrl_n"]}
xw_cap_p  cap_p   vss cparasitic c={loads["cap_p"]}
xw_cap_n  cap_n   vss cparasitic c={loads["cap_n"]}
xw_cm     vcm_ref vss cparasitic c={loads["vcm_ref"]}

.control
set num_threads=1
{plans}
quit 0
.endc
.end
""")


# ==============================================================================
# Results
# ==============================================================================

def printed(text, name):
    """Values printed as 'name = value' after each 'case' echo, by case."""
    values = {}
    case = None
    for line in text.splitlines():
        if line.startswith("case "):
            case = line.split()[1]
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if case and match and match[1] == name:
            values[case] = float(match[2])
    return values


def check_operating_point(text, case):
    values = {}
    for node in OP_NODES:
        found = printed(text, f"v({node})").get(case)
        if found is None or not math.isfinite(found):
            raise BenchError(f"{case}: no operating point for {node}")
        values[node] = found

    difference = values["cap_p"] - values["cap_n"]
    common = (values["cap_p"] + values["cap_n"]) / 2
    if abs(difference) > HELD_LIMIT:
        raise BenchError(f"{case}: the servo left cap_p - cap_n at {difference * 1e3:.2f} mV")
    if abs(common - values["vcm_ref"]) > HELD_LIMIT:
        raise BenchError(f"{case}: the servo left the caps at {common:.4f} V against vcm_ref {values['vcm_ref']:.4f} V")

    for name in SATURATED:
        path = pmos(name)
        vds = printed(text, f"{path}[vds]").get(case)
        vdss = printed(text, f"{path}[vdss]").get(case)
        if vds is None or vdss is None:
            raise BenchError(f"{case}: no operating point for {name}")
        if abs(vds) <= abs(vdss):
            raise BenchError(f"{case}: {name} in triode, |vds| {abs(vds):.3f} V, vdsat {abs(vdss):.3f} V")

    free = [printed(text, f"v({node})").get(f"{case}_free") for node in ("cap_p", "cap_n")]
    if None in free:
        raise BenchError(f"{case}: no operating point without the common-mode servo")
    return common, sum(free) / 2, SERVO_GM * values["cm_out"]


def loop_gain(folder, case):
    """T from the two injections (Middlebrook), by frequency."""
    voltage = np.loadtxt(folder / f"{case}_voltage.txt", ndmin=2)
    current = np.loadtxt(folder / f"{case}_current.txt", ndmin=2)
    if voltage.shape[1] != 6 or current.shape[1] != 3 or len(voltage) != len(current) or len(voltage) < 10:
        raise BenchError(f"{case}: the AC results are not two matching sweeps")
    frequency = voltage[:, 0]
    if not np.allclose(frequency, current[:, 0]):
        raise BenchError(f"{case}: the two sweeps have different frequencies")
    gate = voltage[:, 1] + 1j * voltage[:, 2]
    gate_load = voltage[:, 4] + 1j * voltage[:, 5]
    returned = current[:, 1] + 1j * current[:, 2]

    # vinj runs from gate_load to gate, and iinj drives 1 A into gate_load
    voltage_ratio = -gate / gate_load
    current_ratio = returned / (1 - returned)
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise BenchError(f"{case}: loop gain is not finite")
    return frequency, gain


def margin(frequency, gain):
    """Unity-gain frequency and phase margin at the worst downward crossing."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossing to judge")
    if abs(phase[0]) > 90:
        raise BenchError(f"loop gain at {frequency[0]:.3g} Hz has a phase of {phase[0]:.0f} degrees, so the feedback is positive")

    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise BenchError("loop gain stays above unity up to the end of the sweep")
    if magnitude[-1] >= 1:
        raise BenchError("loop gain is back above unity at the end of the sweep")

    results = []
    for index in crossings:
        span = slice(index, index + 2)
        weight = -np.log(magnitude[index]) / np.log(magnitude[index + 1] / magnitude[index])
        log_f = np.log(frequency[span])
        unity = math.exp(log_f[0] + weight * (log_f[1] - log_f[0]))
        phase_at = phase[index] + weight * (phase[index + 1] - phase[index])
        results.append((180 + phase_at, unity))
    return min(results)


# ==============================================================================
# Run
# ==============================================================================

def main():
    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")

    deck = folder / "cmfb.cir"
    write_deck(deck, header, netlist, vdd)
    for case, _ in CASES:
        for kind in ("voltage", "current"):
            (folder / f"{case}_{kind}.txt").unlink(missing_ok=True)

    text = batch(folder, deck.name, "cmfb.log")

    figures = {}
    for case, _ in CASES:
        common, free, trim = check_operating_point(text, case)
        frequency, gain = loop_gain(folder, case)
        phase_margin, unity = margin(frequency, gain)
        figures[case] = {
            "phase_margin_deg": phase_margin,
            "unity_gain_mhz": unity / 1e6,
            "dc_loop_gain_db": 20 * math.log10(abs(gain[0])),
            "cm_v": common,
            "cm_trim_ua": trim * 1e6,
            "cm_free_v": free,
        }

        if not all(math.isfinite(value) for value in figures[case].values()):
            raise BenchError(f"{case}: a figure is not finite: {figures[case]}")

    worst = min(figures, key=lambda case: figures[case]["phase_margin_deg"])
    for case in figures:
        for name, value in figures[case].items():
            print(f"{case}_{name} = {value:.4f}")
    for name, value in figures[worst].items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, OSError, ValueError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
