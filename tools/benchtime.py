#!/usr/bin/env python3
"""Bench run times of a signoff run"""

import argparse
import collections
import os
import sys
from pathlib import Path


def run_seconds(root):
    """Seconds between each command file and its log, one entry a bench run.

    Returns (group, bench, run folder) keys, where the group is spec or faults/NAME.
    """
    runs = {}
    for command in Path(root).rglob("*.log.cmd"):
        log = command.with_suffix("")
        parts = log.relative_to(root).parts
        if log.name == "patch.log" or "spec" not in parts:
            continue
        if not log.is_file():
            raise ValueError(f"{command} has no log beside it")
        bench = parts[parts.index("spec") + 1]
        group = f"faults/{parts[1]}" if parts[0] == "faults" else "spec"
        key = (group, bench, str(log.parent.relative_to(root)))
        runs[key] = runs.get(key, 0.0) + os.path.getmtime(log) - os.path.getmtime(command)
    if not runs:
        raise ValueError(f"no bench run under {root}")
    return runs


def run_times(root):
    """Seconds of every bench, summed over its runs, by group and bench."""
    times = collections.defaultdict(float)
    for (group, bench, _), seconds in run_seconds(root).items():
        times[(group, bench)] += seconds
    return dict(times)


def slowest_runs(root):
    """Seconds of the slowest run of every bench, by group and bench."""
    slowest = {}
    for (group, bench, _), seconds in run_seconds(root).items():
        slowest[(group, bench)] = max(slowest.get((group, bench), 0.0), seconds)
    return slowest


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="build/signoff/NAME of a finished signoff run")
    parser.add_argument("--reference", type=float, metavar="SECONDS",
                        help="time of the reference run on the same machine, which adds each "
                        "bench's slowest run as a multiple of it")
    options = parser.parse_args(argv)
    if options.reference is not None and not options.reference > 0:
        parser.error("the reference time must be positive")
    times = run_times(options.root)
    slowest = slowest_runs(options.root)

    # print one row a bench, then the sum
    if options.reference is None:
        print("| Part | Bench | Minutes | Slowest run, minutes |")
        print("|---|---|---|---|")
    else:
        print("| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |")
        print("|---|---|---|---|---|")
    for key, seconds in sorted(times.items()):
        row = f"| {key[0]} | {key[1]} | {seconds / 60:.1f} | {slowest[key] / 60:.1f} |"
        if options.reference is not None:
            row += f" {slowest[key] / options.reference:.0f} |"
        print(row)
    print(f"| all | | {sum(times.values()) / 60:.1f} | |" + (" |" if options.reference else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
