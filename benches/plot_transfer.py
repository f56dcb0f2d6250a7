#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_transfer.py   corrected output duty against input duty
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN_NAME = re.compile(r"duty_in_(?P<duty>[0-9.]+)_fin_(?P<fin>[0-9.e+]+)$")
FIGURE   = re.compile(r"^duty_pct = (?P<value>[-0-9.eE+]+)$", re.MULTILINE)


def readings(folder):
    """(fin, input duty, output duty) of every correct run in a signoff sim folder."""
    found = []
    for run in sorted(Path(folder).iterdir()):
        name = RUN_NAME.search(run.name)
        if name is None or "sample" in run.name:
            continue
        log = (run / "command.log").read_text()
        value = FIGURE.search(log)
        if value is None:
            raise ValueError(f"{run / 'command.log'} prints no duty_pct")
        found.append((float(name["fin"]), float(name["duty"]), float(value["value"])))
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot output against input duty from correct runs.")
    parser.add_argument("runs", help="spec/correct folder of a signoff sim of the correct bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    try:
        found = readings(arguments.runs)
    except (OSError, ValueError) as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        return 1
    if len(found) < 2:
        print(f"plot_transfer: {arguments.runs} holds fewer than two correct runs", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for fin, marker in zip(sorted({fin for fin, _, _ in found}), "os^v"):
        points = sorted((duty_in, duty_out) for f, duty_in, duty_out in found if f == fin)
        axes.plot(*zip(*points), marker=marker, ms=4, lw=0.8, label=f"{fin / 1e9:g} GHz")
    axes.axhspan(48, 52, color="tab:green", alpha=0.12, lw=0)
    axes.set_ylim(45, 55)
    axes.set_xlabel("clk_in duty (%)")
    axes.set_ylabel("clk_out duty after 400 cycles (%)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
