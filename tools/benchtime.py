#!/usr/bin/env python3
"""Bench run times of a signoff run"""

import argparse
import collections
import os
import sys
from pathlib import Path


def run_times(root):
    """Seconds between each command file and its log, summed by group and bench."""
    times = collections.defaultdict(float)
    for command in Path(root).rglob("*.log.cmd"):
        log = command.with_suffix("")
        parts = log.relative_to(root).parts
        if log.name == "patch.log" or "spec" not in parts:
            continue
        if not log.is_file():
            raise ValueError(f"{command} has no log beside it")
        bench = parts[parts.index("spec") + 1]
        group = f"faults/{parts[1]}" if parts[0] == "faults" else "spec"
        times[(group, bench)] += os.path.getmtime(log) - os.path.getmtime(command)
    if not times:
        raise ValueError(f"no bench run under {root}")
    return times


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="build/signoff/NAME of a finished signoff run")
    options = parser.parse_args(argv)
    times = run_times(options.root)
    print("| Part | Bench | Minutes |")
    print("|---|---|---|")
    for (group, bench), seconds in sorted(times.items()):
        print(f"| {group} | {bench} | {seconds / 60:.1f} |")
    print(f"| all | | {sum(times.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
