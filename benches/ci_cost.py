"""What a sign-off run cost, by bench, from its own run folders.

Usage: python3 benches/ci_cost.py build/signoff/mundcc [build/signoff/da ...]

Every run of a bench leaves a folder with command.log.cmd (a scripted bench)
or run.log.cmd (an ngspice deck), written when the run starts, and
command.log or run.log, written when it ends. The wall time of a run is the
time between the two. A bench that prints its own CPU time (cpu_s, or
the flow's "s CPU") gives that as well. Runs under faults/ are the planted
faults, each a whole copy of the benches that its row needs. The table is
printed in Markdown, for the README.
"""

import re
import sys
from pathlib import Path

CPU_PATTERNS = [re.compile(r"^cpu_s\s*=\s*([0-9.]+)", re.M),
                re.compile(r"([0-9.]+) s CPU")]


STARTS = ("command.log.cmd", "run.log.cmd")


def run_cost(started):
    """Wall seconds of one run, from its start file, and its CPU seconds where printed."""
    folder = started.parent
    start = started.stat().st_mtime
    log = started.with_suffix("")
    if not log.exists():
        raise SystemExit(f"ci_cost: {folder} has no {log.name}, so the run did not end")
    wall = log.stat().st_mtime - start
    text = log.read_text(errors="replace")
    cpu = None
    for pattern in CPU_PATTERNS:
        found = pattern.search(text)
        if found:
            cpu = float(found.group(1))
            break
    return wall, cpu


def group_of(config, folder):
    """The bench a run belongs to, or the planted fault whose copy it ran in."""
    parts = folder.relative_to(config).parts
    if "faults" in parts:
        return f"fault {parts[parts.index('faults') + 1]}"
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return "/".join(parts[:-1]) or parts[0]


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    print("| Configuration | Bench | Runs | Wall s a run, least / most | CPU s a run, least / most "
          "(where printed) | Wall s in all |")
    print("|---|---|---|---|---|---|")
    overall = 0.0
    for name in argv:
        config = Path(name)
        starts = sorted(path for start in STARTS for path in config.rglob(start))
        if not starts:
            raise SystemExit(f"ci_cost: no run folder under {config}")
        groups = {}
        for started in starts:
            groups.setdefault(group_of(config, started.parent), []).append(run_cost(started))
        for group, costs in sorted(groups.items(), key=lambda item: -sum(c[0] for c in item[1])):
            walls = [c[0] for c in costs]
            cpus = [c[1] for c in costs if c[1] is not None]
            cpu = f"{min(cpus):.0f} / {max(cpus):.0f}" if cpus else "not printed"
            overall += sum(walls)
            print(f"| {config.name} | {group} | {len(costs)} | {min(walls):.0f} / {max(walls):.0f} | {cpu} "
                  f"| {sum(walls):.0f} |")
    print(f"\nWall seconds of all runs together: {overall:.0f} ({overall / 60:.0f} run-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
