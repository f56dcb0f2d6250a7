# -----------------------------------------------------------------------------
# duty.py   duty cycle of a clock waveform from threshold crossings
# -----------------------------------------------------------------------------
"""Duty cycle of a sampled clock, as every mundcc bench reports it.

A whole cycle runs from one rising crossing of the threshold to the next. Its
duty is the time from that rising crossing to the falling crossing inside it,
over the cycle's length. The figure is the mean over the last N whole cycles
inside a window of the record, that is the summed high time over the summed
period. A cycle counts only if it starts and ends inside the window, so a
clock that stopped before the window can never lend it an older reading.
"""

import argparse
import math
import os
import sys

import numpy as np


class DutyError(Exception):
    """The waveform cannot give the figure that was asked for."""


def crossings(time, value, threshold):
    """Rising and falling crossing times, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DutyError("time and value must be equal 1-D records of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DutyError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise DutyError("time does not increase along the record")

    above = value > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    before, after = change, change + 1
    fraction = (threshold - value[before]) / (value[after] - value[before])
    at = time[before] + fraction * (time[after] - time[before])
    rising = above[after]
    return at[rising], at[~rising]


def cycles(time, value, threshold, start=None, end=None):
    """Start, high time and period of every whole cycle inside [start, end]."""
    rises, falls = crossings(time, value, threshold)
    if rises.size == 0 or falls.size == 0:
        raise DutyError(f"the signal never crosses {threshold:g} both ways")
    first = -np.inf if start is None else start
    last = np.inf if end is None else end * (1 + 1e-12)
    starts, highs, periods = [], [], []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        if rise < first or next_rise > last:
            continue
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise DutyError(f"the cycle from {rise:.6e} s has {inside.size} falling crossings, not one")
        starts.append(rise)
        highs.append(inside[0] - rise)
        periods.append(next_rise - rise)
    return np.array(starts), np.array(highs), np.array(periods)


def duty_pct(time, value, threshold, count, start=None, end=None):
    """Mean duty in percent of the last `count` whole cycles inside [start, end]."""
    if count < 1:
        raise DutyError("at least one cycle must be asked for")
    _, highs, periods = cycles(time, value, threshold, start, end)
    if highs.size < count:
        window = f" from {start:.6e} s" if start is not None else ""
        raise DutyError(f"the record holds {highs.size} whole cycles{window}, {count} were asked for")
    highs, periods = highs[-count:], periods[-count:]

    # A glitch splits a cycle in two, so an odd period means a broken clock.
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.25 * median):
        raise DutyError(f"a cycle's period strays more than 25 % from the median {median:.4e} s")
    return 100.0 * highs.sum() / periods.sum()


def high_share_pct(time, value, threshold, start=None, end=None):
    """Share of the time inside [start, end] that the signal spends above threshold, in %.

    It needs no whole cycles, so it also reads a stopped clock or one that
    drops pulses. Samples are held to the next time point.
    """
    crossings(time, value, threshold)
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > threshold
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if end is not None:
        keep &= time <= end
    time, above = time[keep], above[keep]
    if time.size < 2:
        raise DutyError("fewer than two samples lie in the window")
    spans = np.diff(time)
    return 100.0 * float(spans[above[:-1]].sum() / spans.sum())


def read_wrdata(path, column=1):
    """Time and one signal from an ngspice wrdata file (pairs of columns)."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise DutyError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise DutyError(f"{path}:{number}: not a row of numbers") from None
        if len(numbers) < 2 * column or len(numbers) % 2:
            raise DutyError(f"{path}:{number}: expected pairs of columns, found {len(numbers)} values")
        if any(math.isnan(number) for number in numbers):
            raise DutyError(f"{path}:{number}: not a number")
        rows.append((numbers[0], numbers[2 * column - 1]))
    if len(rows) < 2:
        raise DutyError(f"{path} holds no waveform")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Duty cycle of clocks in an ngspice wrdata file.")
    parser.add_argument("file", help="wrdata file; $NAME in the path is taken from the environment")
    level = parser.add_mutually_exclusive_group(required=True)
    level.add_argument("--threshold", type=float, help="crossing level in volts")
    level.add_argument("--supply-column", type=int, help="column holding vdd; the level is half its median")
    parser.add_argument("--cycles", type=int, required=True, help="whole cycles averaged at the end")
    parser.add_argument("--start", type=float, help="first time counted, in seconds")
    parser.add_argument("--end", type=float, help="last time counted, in seconds")
    parser.add_argument("--figure", action="append", metavar="NAME=COLUMN",
                        help="printed name of the duty in a column (default duty_pct=1)")
    parser.add_argument("--stopped-share", action="store_true",
                        help="where the window holds too few whole cycles, give the share of time high")
    arguments = parser.parse_args(argv)

    figures = []
    for text in arguments.figure or ["duty_pct=1"]:
        name, _, column = text.partition("=")
        if not name or not column.isdigit() or int(column) < 1:
            parser.error(f"--figure {text}: expected NAME=COLUMN")
        figures.append((name, int(column)))

    path = os.path.expandvars(arguments.file)
    try:
        threshold = arguments.threshold
        if threshold is None:
            _, supply = read_wrdata(path, arguments.supply_column)
            threshold = 0.5 * float(np.median(supply))
        results = []
        for name, column in figures:
            time, value = read_wrdata(path, column)
            try:
                figure = duty_pct(time, value, threshold, arguments.cycles, arguments.start, arguments.end)
            except DutyError as error:
                if not arguments.stopped_share:
                    raise

                # A clock that stops or drops pulses reads as its share of
                # time high in the window, 0 or 100 % once it has stopped.
                figure = high_share_pct(time, value, threshold, arguments.start, arguments.end)
                print(f"duty: {name} is the share of time high, because {error}", file=sys.stderr)
            results.append((name, figure))
    except DutyError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    for name, figure in results:
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
