#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   routed control logic, violations and slack
# ------------------------------------------------------------------------------
"""Stock ORFS run on the control logic, then OpenSTA at each Liberty corner."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc.bench import BenchError  # noqa: E402

# ==============================================================================
# Flow settings
# ==============================================================================

DESIGN   = "mundcc_control"
PLATFORM = "ihp-sg13g2"
CONFIG   = ROOT / "flow/config.mk"
SDC      = ROOT / "flow/constraint.sdc"
CORES    = 1
TARGET   = "finish"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
set ::sta_corner {corner}
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation
check_setup -verbose -no_clock -no_input_delay -no_output_delay -unconstrained_endpoints -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -to [get_ports strobe] -path_delay max -format full_clock_expanded -digits 4
set strobe_path [lindex [find_timing_paths -to [get_ports strobe] -path_delay max] 0]
set strobe_end [lindex [get_property $strobe_path points] end]
puts "strobe_arrival [get_property $strobe_end arrival]"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


# ==============================================================================
# Flow
# ==============================================================================

def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_flow(work, flow_home):
    # Every run starts from synthesis, because ORFS does not track config.mk.
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)

    # make runs from the work folder, because some steps write into the
    # current folder and FLOW_HOME must stay untouched.
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", TARGET]
    start_wall = time.monotonic()
    start_cpu = os.times()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    end_cpu = os.times()
    wall = time.monotonic() - start_wall
    cpu = (end_cpu.children_user - start_cpu.children_user
           + end_cpu.children_system - start_cpu.children_system)
    if status != 0:
        raise BenchError(f"ORFS stopped with status {status}, see {work / 'flow.log'}")
    return wall, cpu


def flow_file(work, kind, name):
    path = work / kind / PLATFORM / DESIGN / "base" / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def metrics(work, step):
    return json.loads(flow_file(work, "logs", f"{step}.json").read_text())


def metric(values, key):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"metric {key} is missing or not a number")
    return value


def route_violations(work):
    count = metric(metrics(work, "5_2_route"), "detailedroute__route__drc_errors")
    listed = flow_file(work, "reports", "5_route_drc.rpt").read_text().count("violation type:")
    if listed != count:
        raise BenchError(f"detailed routing reports {count} violations but lists {listed}")
    return int(count)


# ==============================================================================
# Static timing
# ==============================================================================

def corner_slack(work, flow_home, corner):
    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    netlist = flow_file(work, "results", "6_final.v")
    spef = flow_file(work, "results", "6_final.spef")

    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN,
                                        sdc=SDC, spef=spef, corner=corner))
    report = work / f"sta_{corner}.log"
    with open(report, "w") as log:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    text = report.read_text()
    if status != 0:
        raise BenchError(f"sta stopped with status {status} at the {corner} corner, see {report}")

    # A warning here means a constraint or a parasitic did not apply.
    problems = re.findall(r"^(?:Error|Warning):.*$", text, re.M)
    if problems:
        raise BenchError(f"sta at the {corner} corner: {problems[0]}")

    figures = {}
    for name in ("setup_slack", "hold_slack", "strobe_arrival"):
        found = re.search(rf"^{name}\s+(\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"no {name} in {report}")
        value = float(found.group(1))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise BenchError(f"{name} at the {corner} corner is unconstrained ({found.group(1)})")
        figures[name] = value
    return figures


def sdc_value(name):
    """A number that the constraints set with a plain `set NAME VALUE`."""
    found = re.search(rf"^set\s+{name}\s+(\S+)\s*$", SDC.read_text(), re.M)
    if not found:
        raise BenchError(f"{SDC} sets no {name}")
    return float(found.group(1))


# ==============================================================================
# Main
# ==============================================================================

def main():
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = work_folder()

    wall, cpu = run_flow(work, flow_home)

    violations = route_violations(work)
    final = metrics(work, "6_report")
    cells = metric(final, "finish__design__instance__count__stdcell")
    area = metric(final, "finish__design__die__area")

    timing = {corner: corner_slack(work, flow_home, corner) for corner in CORNERS}

    # up's input delay holds only while the routed strobe is no later
    # (the strobe leaves on the falling edge, half a period after the clock's origin)
    assumed = sdc_value("strobe_arrival")
    routed = timing["slow"]["strobe_arrival"] - sdc_value("clk_period") / 2
    if routed > assumed:
        raise BenchError(f"the routed strobe arrives at {routed:.4f} ns at the slow corner, later than "
                         f"the {assumed:.2f} ns that up's input delay assumes")

    print(f"flow: {cells} cells, die {area:.1f} um2, {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"slow_strobe_arrival_ns = {routed:.4f}")
    for corner in CORNERS:
        print(f"{corner}_setup_slack_ns = {timing[corner]['setup_slack']:.4f}")
        print(f"{corner}_hold_slack_ns = {timing[corner]['hold_slack']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
