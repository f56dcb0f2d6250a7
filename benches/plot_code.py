#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_code.py   output duty against DAC code
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN_NAME = re.compile(r"fin_(?P<fin>[0-9.e+]+)$")
READING  = re.compile(r"^code\s+(?P<code>\d+):\s+(?P<duty>[-0-9.]+) %(?P<stopped> \(clock stopped)?", re.MULTILINE)


def sweeps(folder):
    """Codes and duties of every code_sweep run in a signoff sim folder, by frequency."""
    found = {}
    for run in sorted(Path(folder).iterdir()):
        name = RUN_NAME.search(run.name)
        if name is None or "sample" in run.name:
            continue
        log = (run / "command.log").read_text()
        points = [(int(m["code"]), float(m["duty"]), m["stopped"] is not None) for m in READING.finditer(log)]
        if not points:
            raise ValueError(f"{run / 'command.log'} holds no code readings")
        found[float(name["fin"])] = points
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot duty against code from code_sweep runs.")
    parser.add_argument("runs", help="spec/code_sweep folder of a signoff sim of the code_sweep bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    try:
        found = sweeps(arguments.runs)
    except (OSError, ValueError) as error:
        print(f"plot_code: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"plot_code: {arguments.runs} holds no code_sweep runs", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for (fin, points), marker in zip(sorted(found.items()), "os^v"):
        running = [(code, duty) for code, duty, stopped in points if not stopped]
        line, = axes.plot(*zip(*running), marker=marker, ms=4, lw=0.8, label=f"{fin / 1e9:g} GHz")
        stopped = [code for code, _, flag in points if flag]
        if stopped:
            axes.plot(stopped, [50] * len(stopped), "x", color=line.get_color(), ms=5,
                      label=f"{fin / 1e9:g} GHz, clock stopped")
    axes.axhline(50, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("DAC code (corrector in reset, 50% input)")
    axes.set_ylabel("clk_out duty (%)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
