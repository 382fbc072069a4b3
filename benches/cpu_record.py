#!/usr/bin/env python3
# ============================================================================
# cpu_record.py: simulation time of each bench from run folders
# ============================================================================
"""Sums the time of every run in signoff's run folders, by bench and by fault, from
the file times that each run leaves: its command line is written as it starts
(run.log.cmd, or command.log.cmd for a command bench) and its log as it ends. Every
ngspice run has one thread, so on a machine with a core for each run this span is its
CPU time. A command bench that runs simulations side by side shows its wall time,
which is less."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(group, bench, seconds) of every run under one configuration's run folder."""
    commands = sorted([*folder.rglob("run.log.cmd"), *folder.rglob("command.log.cmd")])
    # A fault's own run holds the runs that it makes, so only the innermost count.
    parents = {command.parent for command in commands}
    for command in commands:
        if any(command.parent in other.parents for other in parents):
            continue
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{command.parent}: the run started and left no {log.name}")
        parts = command.relative_to(folder).parts
        if parts[0] == "spec":
            group, bench = "spec", parts[1]
        elif parts[0] == "faults":
            group, bench = "fault", parts[1]
        else:
            group, bench = parts[0], parts[1] if len(parts) > 2 else parts[0]
        yield group, bench, log.stat().st_mtime - command.stat().st_mtime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff run folders, such as build/signoff/slamixcal")
    args = parser.parse_args()
    total = 0.0
    print("| Configuration | Bench or fault | Runs | Span, minutes |")
    print("|---|---|---|---|")
    for folder in args.folders:
        if not (folder / "report.json").is_file():
            print(f"cpu_record.py: {folder} is no signoff run folder (no report.json)", file=sys.stderr)
            return 1
        seconds, counts = defaultdict(float), defaultdict(int)
        for group, bench, span in runs(folder):
            seconds[group, bench] += span
            counts[group, bench] += 1
        if not seconds:
            print(f"cpu_record.py: {folder} holds no run", file=sys.stderr)
            return 1
        for (group, bench), span in sorted(seconds.items(), key=lambda item: -item[1]):
            label = bench if group == "spec" else f"{bench} ({group})"
            print(f"| {folder.name} | {label} | {counts[group, bench]} | {span / 60:.1f} |")
        total += sum(seconds.values())
    print(f"| all | all runs | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
