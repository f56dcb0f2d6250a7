#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_duty.py   duty and code of clk_out over a correct run
# ------------------------------------------------------------------------------
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the per-cycle duty and code written by the correct bench.")
    parser.add_argument("trace", help="duty_trace.csv of one correct run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    try:
        with open(arguments.trace) as stream:
            rows = [(float(row["cycle_from_release"]), float(row["duty_pct"]), int(row["code"]))
                    for row in csv.DictReader(stream)]
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_duty: cannot read {arguments.trace}: {error}", file=sys.stderr)
        return 1
    if len(rows) < 2:
        print(f"plot_duty: {arguments.trace} holds no cycles", file=sys.stderr)
        return 1

    cycle, duty, code = zip(*rows)
    figure, (duty_axes, code_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2]})

    # Duty
    duty_axes.plot(cycle, duty, lw=0.8, color="tab:blue")
    duty_axes.axhspan(48, 52, color="tab:green", alpha=0.12, lw=0)
    duty_axes.set_ylabel("clk_out duty (%)")
    duty_axes.set_title(arguments.title, fontsize=9)

    # Code
    code_axes.step(cycle, code, where="post", lw=0.8, color="tab:red")
    code_axes.set_ylabel("DAC code")
    code_axes.set_xlabel("input cycles from release of rst_n")

    for axes in (duty_axes, code_axes):
        axes.axvline(0, color="grey", lw=0.6, ls="--")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
