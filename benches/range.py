#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# range.py   DAC reach in reset at both end codes
# ------------------------------------------------------------------------------
"""Output duty at the two end codes, one whole corrector a run.

Reset keeps the analog pair at neutral and the code at code_init, so each run
shows the DAC's reach alone. Each end is its own ngspice process, because two
correctors in one deck load the control library twice and crash.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mundcc import duty          # noqa: E402
from mundcc.bench import BenchError, environment  # noqa: E402
from mundcc.spice import FATAL   # noqa: E402

SETTLE_CYCLES = 16
READ_CYCLES   = 16

# name, input duty, code_init level of every bit
ENDS = [
    ("duty_widest_pct",    35, "vdd"),
    ("duty_narrowest_pct", 65, "vss"),
]


def deck(header, netlist, fin, duty_in, level):
    top = (ROOT / "circuits/mundcc.spice").read_text().replace("$ROOT", str(ROOT))
    source = (ROOT / "benches/clock_source.spice").read_text()
    stop = (SETTLE_CYCLES + READ_CYCLES + 1) / fin
    return f"""range: one end of the DAC in reset
.include {header}
.include {netlist}
{top}
{source}
vdd   vdd 0 {{vdd}}
vss   vss 0 0
ibias vdd ibias 50u

* reset asserted by an edge, because the logic evaluates only on events
vrst  rst_n 0 pwl(0 {{vdd}} 20p {{vdd}} 60p 0)
xsource clk_in_p clk_in_n clock_source fin={fin} duty={duty_in}
cload clk_out 0 50f
xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ {' '.join([level] * 8)}
+ vss vss code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc
.options method=gear reltol=1e-3
.save clk_out
.control
set num_threads=1
tran 20p {stop:.6e}
wrdata clk_out.txt v(clk_out)
quit 0
.endc
.end
"""


def main():
    fin = float(environment("FIN"))
    vdd = float(environment("VDD"))
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")

    failed = False
    for name, duty_in, level in ENDS:
        work = folder / name
        work.mkdir(exist_ok=True)
        (work / "range.cir").write_text(deck(header, netlist, fin, duty_in, level))
        with open(work / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "range.cir"], cwd=work, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        text = (work / "run.log").read_text()
        if status != 0 or any(FATAL.search(line) for line in text.splitlines()):
            print(f"range: ngspice failed at {name}; see {work / 'run.log'}", file=sys.stderr)
            failed = True
            continue
        try:
            time, clock = duty.read_wrdata(work / "clk_out.txt")
            figure = duty.duty_pct(time, clock, vdd / 2, READ_CYCLES, start=SETTLE_CYCLES / fin)
        except duty.DutyError as error:
            # A clock stopped by an end code has no duty. The figure is left
            # out, so its row fails as not measured, and the other end stands.
            print(f"range: {name} not measured: {error}", file=sys.stderr)
            continue
        print(f"{name} = {figure:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
