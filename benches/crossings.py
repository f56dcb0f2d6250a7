#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   block benches at the crossed corners
# ------------------------------------------------------------------------------

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings.toml"
TABLE  = ROOT / "doc/crossings.rst"

CORNERS = [
    ("ss_cold",      -40, "ss, 1.08 V, -40 C, passives wcs"),
    ("ff_hot_low",   105, "ff, 1.08 V, 105 C, passives bcs"),
    ("ff_cold_high", -40, "ff, 1.32 V, -40 C, passives bcs"),
    ("ff_hot_wcs",   105, "ff, 1.32 V, 105 C, passives wcs"),
    ("ss_cold_bcs",  -40, "ss, 1.08 V, -40 C, passives bcs"),
]

# ==============================================================================
# Benches and what each must show
# ==============================================================================
# Bench, its conditions, the figures shown, and the limits it must meet: the
# rows of the sign-off configuration where the bench has one, otherwise the
# condition that says the block works.

BENCHES = [
    ("bias_settle", [], ["vb_dac_v", "settle_1pct_us"],
     {"settle_1pct_us": (0, 2)}),
    ("forward", ["fin=2e9", "duty_in=35"], ["converter_shift_pct", "vctrl_diff_mv"],
     {"converter_shift_pct": (-3, 3), "vctrl_diff_mv": (-2, 2)}),
    ("forward", ["fin=1e9", "duty_in=65"], ["converter_shift_pct", "vctrl_diff_mv"],
     {"converter_shift_pct": (-3, 3), "vctrl_diff_mv": (-2, 2)}),
    ("pump_sense", [], ["clock_duty_pct", "sense_error_pct", "cm_end_v"],
     {"sense_error_pct": (-0.5, 0.5)}),
    ("model", [], ["sense_coarse_pct", "sense_fine_pct", "sense_difference_pct"],
     {"sense_coarse_pct": (-0.3, 0.3), "sense_fine_pct": (-0.3, 0.3),
      "sense_difference_pct": (-0.3, 0.3)}),
    ("cmfb", [], ["phase_margin_deg"],
     {"phase_margin_deg": (45, None)}),
    ("comparator", [], ["offset_mv"],
     {"offset_mv": (-10, 10)}),
    ("dac_step", [], ["step_mv", "dnl_carry_lsb", "settle_ns"],
     {"dnl_carry_lsb": (-0.5, 0.5)}),
    ("prescaler", ["fin=2e9", "duty_in=35"], ["div_period_ns", "stopped_ok", "restart_ok"],
     {"stopped_ok": (1, 1), "restart_ok": (1, 1)}),
]


# ==============================================================================
# Runs
# ==============================================================================

def simulate(bench, conditions, corner, temp):
    """Figures of one run, or the reason it gave none.

    signoff exits non-zero where a row of the configuration is missed, so
    the run's own line decides: figures, or the reason there are none.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--at", f"temp={temp}"]
    for condition in conditions:
        command += ["--at", condition]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner} ")]
    if len(lines) != 1:
        return None, (result.stdout + result.stderr).strip().splitlines()[:1] or ["no output"]
    _, _, listing = lines[0].partition(": ")
    figures = {}
    for item in listing.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            return None, [listing]
        try:
            figures[name] = float(value)
        except ValueError:
            continue    # a measure repeated in a loop prints its range
    return figures, []


def judge(figures, limits):
    misses = []
    for name, (low, high) in limits.items():
        if name not in figures:
            misses.append(f"{name} not printed")
        elif (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            misses.append(f"{name} {figures[name]:g}")
    return misses


def run_entry(entry):
    bench, conditions, shown, limits = entry
    rows = []
    for corner, temp, _ in CORNERS:
        figures, failure = simulate(bench, conditions, corner, temp)
        if figures is None:
            rows.append((corner, "no figure", "fails: " + " ".join(failure)[:120]))
            continue
        text = ", ".join(f"{name} {figures[name]:.4g}" if name in figures else f"{name} missing" for name in shown)
        misses = judge(figures, limits)
        rows.append((corner, text, "fails: " + ", ".join(misses) if misses else "works"))
    return rows


def run_bench(name):
    """Every entry of one bench in turn, because its runs share one folder."""
    return [run_entry(entry) for entry in BENCHES if entry[0] == name]


# ==============================================================================
# Table
# ==============================================================================

def limit_text(limits):
    parts = []
    for name, (low, high) in limits.items():
        if low == high:
            parts.append(f"{name} = {low:g}")
        elif high is None:
            parts.append(f"{name} >= {low:g}")
        else:
            parts.append(f"{low:g} <= {name} <= {high:g}")
    return ", ".join(parts)


def write_table(results):
    lines = [
        ".. Generated by benches/crossings.py (make crossings). Do not edit.",
        "",
        "Block benches at the crossed corners",
        "====================================",
        "",
        "Each block's shortest bench, and the model bench for the duty at which the pump's coarse and "
        "fine windows stand still, was run once, without mismatch, on the netlists that sign-off "
        "simulates (the duty amplifier and the level converter from their extracted layouts, the other "
        "blocks from their schematics), at the corners below. The whole corrector was not run there.",
        "",
    ]
    lines += [f"* ``{corner}``: {words}" for corner, _, words in CORNERS]
    lines += ["", "Each cell of the table below gives the run's figures and whether it meets the limits "
              "in the second column.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Limits"]
    lines += [f"     - {corner}" for corner, _, _ in CORNERS]
    failures = 0
    for (bench, conditions, _, limits), rows in zip(BENCHES, results):
        lines += [f"   * - {bench}" + (f" ({', '.join(conditions)})" if conditions else ""),
                  f"     - {limit_text(limits)}"]
        for _, text, outcome in rows:
            failures += outcome != "works"
            lines.append(f"     - {text}; **{outcome}**" if outcome != "works" else f"     - {text}; works")
    lines += ["", f"{failures} of {sum(len(rows) for rows in results)} runs fail.", ""]
    TABLE.write_text("\n".join(lines))
    return failures


def main():
    names = list(dict.fromkeys(entry[0] for entry in BENCHES))
    with ThreadPoolExecutor(max_workers=4) as pool:
        by_bench = dict(zip(names, pool.map(run_bench, names)))
    results = [by_bench[name].pop(0) for name, *_ in BENCHES]
    failures = write_table(results)
    for (bench, conditions, _, _), rows in zip(BENCHES, results):
        for corner, text, outcome in rows:
            print(f"{bench:12} {' '.join(conditions):20} {corner:13} {outcome:8.60}  {text}")
    print(f"crossings: {failures} failing runs, table in {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
