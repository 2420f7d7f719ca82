#!/usr/bin/env python3
"""Wire-load margins"""

import argparse
import datetime
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import (ROOT, RunError, commit_text, margin, read_config, read_record,  # noqa: E402
                  missing_text, read_values, row_figure, run_sim, run_values, short_fault,
                  summary_fault, write_record)

# Run folders (logs, decks) stay in build/, and each run's record with its figures is kept
# under doc/records/, so that a later run of a few benches merges with the earlier ones
RUNS = ROOT / "build/wireload/runs"
RECORDS = ROOT / "doc/records/wireload"
REPORT = ROOT / "doc/wire_load.md"
LOADS = {"1x": None, "2x": 0.3e-15}

# Figures that do not come from the schematic
SOURCES = {
    "loop.freq_error_ppm": "model settling run",
    "loop.phase_wander_ps": "model settling run",
    "loop.step_mismatch_pct": "model and schematic",
    "bands.search_margin_pct": "schematic table, logic's search",
}


def source(row):
    figure = f"{row.bench}.{row.quantity}"
    if figure in SOURCES:
        return SOURCES[figure]
    return "model" if row.bench == "model" or "(model" in row.about else "schematic"


def corner_benches(benches, rows, corners):
    """Benches with a row judged at every corner, in the configuration's order.

    A bench whose rows all name fewer corners (the logic bench, judged at typical) is left out.
    """
    everywhere = {row.bench for row in rows if not row.corners or set(corners) <= set(row.corners)}
    return [bench["name"] for bench in benches
            if "no_corners" not in bench and bench["name"] in everywhere]


def record_path(bench, corner, load):
    return RECORDS / bench / corner / f"{load}.json"


def run_one(bench, corner, load):
    folder = RUNS / bench / corner / load
    at = [] if LOADS[load] is None else [("cwire", f"{LOADS[load]:g}")]
    print(f"run {bench} at {corner}, wire load {load} ...", flush=True)
    entry = run_sim(bench, corner, at, folder, record_path(bench, corner, load), load=load)
    state = entry["fault"] or f"exit {entry['exit']}"
    print(f"done {bench} at {corner}, wire load {load}: {state}, {entry['seconds']} s", flush=True)
    return entry


def point_load(name, corner):
    """The wire load of a signoff run folder's point name, or None for another condition."""
    if name == corner:
        return "1x"
    match = re.fullmatch(re.escape(corner) + r"_cwire_([0-9.e+-]+)", name)
    if match:
        for load, value in LOADS.items():
            if value is not None and abs(float(match[1]) / value - 1) < 1e-6:
                return load
    return None


def import_run(bench, corner, load, folder, commit):
    """Take a finished signoff sim folder for one bench, corner and wire load."""
    folder = Path(folder).resolve()
    points = [path for path in (folder / "spec" / bench).glob("*") if path.is_dir()]
    if len(points) != 1:
        raise RunError(f"{folder}: {len(points)} runs of {bench}, not one")
    found = point_load(points[0].name, corner)
    if found != load:
        raise RunError(f"{folder}: the run {points[0].name} is not {bench} at {corner} with "
                       f"wire load {load}")
    logs = [path for path in points[0].glob("*.log") if path.is_file()]
    if not logs:
        raise RunError(f"{points[0]}: no log")
    made = max(path.stat().st_mtime for path in logs)
    stdout = Path(str(folder) + ".stdout")
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    entry = {"bench": bench, "corner": corner, "load": load, "imported": True,
             "command": f"imported from {shown}", "folder": str(folder),
             "started": datetime.datetime.fromtimestamp(made, datetime.timezone.utc)
             .strftime("%Y-%m-%d %H:%M"),
             "seconds": None, "commit": commit or "not recorded", "dirty": [],
             "fault": summary_fault(stdout.read_text(), bench) if stdout.is_file() else "",
             "values": read_values(folder)}
    write_record(record_path(bench, corner, load), entry)
    print(f"imported {bench} at {corner}, wire load {load} from {shown}", flush=True)


def collect(benches, corners):
    """Every kept record of these benches and corners, as {(bench, corner, load): record}."""
    found = {}
    for bench in benches:
        for corner in corners:
            for load in LOADS:
                path = record_path(bench, corner, load)
                if path.is_file():
                    found[bench, corner, load] = read_record(path)
    return found


def figure_of(records, row, corner, load):
    """(value, margin, note) of a row at one corner and wire load."""
    entry = records.get((row.bench, corner, load))
    if entry is None:
        return None, None, "not run"
    value, why = row_figure(run_values(entry), row)
    if value is None:
        return None, None, missing_text(entry['fault'], why)
    return value, margin(row, value), ""


def show(value):
    return "" if value is None else f"{value:.4g}"


def report(benches, rows, corners, records):
    """doc/wire_load.md from the kept records."""
    numbers = {key: n + 1 for n, key in enumerate(sorted(records, key=lambda key: (
        benches.index(key[0]), corners.index(key[1]), key[2])))}
    tables, turned, missed, alone, shrunk, lines = [], [], [], [], [], []
    for bench in benches:
        mine = [row for row in rows if row.bench == bench]
        if not mine:
            continue
        table = [f"### {bench}", "",
                 "| Row | Source | Corner | Limit | 1x | Margin 1x | 2x | Margin 2x | Change | Runs |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for row in mine:
            for corner in corners:
                cells = []
                found = {}
                for load in LOADS:
                    value, distance, note = figure_of(records, row, corner, load)
                    found[load] = distance
                    cells += [note or show(value), show(distance)]
                change = (show(found["2x"] - found["1x"])
                          if None not in (found["1x"], found["2x"]) else "")
                used = [f"{load}: {numbers[bench, corner, load]}" for load in LOADS
                        if (bench, corner, load) in numbers]
                name = row.name + " (stretch)" * row.stretch
                if row.corners and corner not in row.corners:
                    name += " (outside its corners)"
                table.append(f"| {name} | {source(row)} | {corner} | {row.limit} | "
                             + " | ".join(cells) + f" | {change} | {', '.join(used)} |")
                if (None not in (found["1x"], found["2x"]) and 0 <= found["2x"] < found["1x"]
                        and found["1x"] - found["2x"] > found["1x"] / 4):
                    unit = f" {row.unit}" if row.unit else ""
                    shrunk.append(f"{row.name} at {corner}: margin {show(found['1x'])}{unit} at 1x "
                                  f"and {show(found['2x'])}{unit} at 2x")
                if found["2x"] is not None and found["2x"] < 0:
                    target = (alone if found["1x"] is None else missed if found["1x"] < 0
                              else turned)
                    unit = f" {row.unit}" if row.unit else ""
                    target.append(f"{row.name} at {corner}: margin {show(found['2x'])}{unit} at 2x"
                                  + (f" against {show(found['1x'])}{unit} at 1x"
                                     if found["1x"] is not None else ""))
        tables += table + [""]

    lines += ["# Wire-load margins", "",
              "This file is generated by tools/wireload.py (`make wireload`). Edit the script "
              "and run it again instead of editing the file. Each run's record, with the "
              "figures that it printed, is kept under doc/records/wireload/, so a later run of a few "
              "benches merges with the others. The run folders with their logs stay in build/ "
              "and are not committed.", "",
              "Nothing of the clock multiplier is drawn on ASAP7, so no extracted netlist exists. "
              "A doubled wire load stands in for layout: every local net carries cwire, "
              "0.15 fF at every corner, and each bench is run again with 0.30 fF "
              "(`--at cwire=0.3e-15`). For each row of a bench that runs at the corners, the "
              "tables give its figure and margin at the corner's own wire load (1x) and at the "
              "doubled load (2x). The margin is the distance to the nearer limit, in the row's "
              "unit, and is negative where the limit is missed. The change is the 2x margin "
              "less the 1x margin, so a negative change means that the wire load costs "
              "margin.", "",
              "A figure that a run did not print, or printed as something other than one "
              "finite number, is shown as missing with the reason, and a run that was not made "
              "is shown as not run. The Runs column gives the numbers of the runs in the last "
              "table, which name the date, the commit and the command of each. The Source "
              "column says whether the figure comes from the schematic (transistors, "
              "pre-layout) or from the behavioural model fitted in the same bench.", "",
              "The loop and model benches start from preset codes that were searched at the "
              "corners' own wire load. A doubled load slows the ring by more than the injection "
              "can pull, so a run at any other wire load searches its own codes first, and its "
              "figures belong to those codes.", "",
              "## Margins lost at the doubled wire load", ""]
    if turned:
        lines += ["These margins turn negative at the doubled wire load:", ""]
        lines += [f"- {text}" for text in turned] + [""]
    else:
        lines += ["No margin that ran at both loads turns negative at the doubled wire load.", ""]
    if missed:
        lines += ["These rows miss their limit at both loads:", ""]
        lines += [f"- {text}" for text in missed] + [""]
    if alone:
        lines += ["These margins are negative at the doubled wire load, and the corner's own "
                  "load gave no figure, because its run was not made or failed:", ""]
        lines += [f"- {text}" for text in alone] + [""]
    if shrunk:
        lines += ["These margins still hold at the doubled wire load but lose more than a quarter "
                  "of their size:", ""]
        lines += [f"- {text}" for text in shrunk] + [""]
    lines += ["## Margins by bench", ""] + tables
    lines += ["## Runs", "",
              "| Run | Bench | Corner | Wire load | Date (UTC) | Commit | Wall time | Command |",
              "|---|---|---|---|---|---|---|---|"]
    for key, index in sorted(numbers.items(), key=lambda item: item[1]):
        entry = records[key]
        seconds = f"{entry['seconds']} s" if entry.get("seconds") is not None else ""
        lines.append(f"| {index} | {key[0]} | {key[1]} | {key[2]} | {entry.get('started', '')} | "
                     f"{commit_text(entry)} | {seconds} | `{entry['command']}` |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(records)} runs, "
          f"{len(turned)} margins turned negative at 2x", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="wireload.py")
    parser.add_argument("--bench", help="these benches, with commas between them")
    parser.add_argument("--corner", help="these corners, with commas between them")
    parser.add_argument("--load", default="1x,2x", help="wire loads to run, with commas between them")
    parser.add_argument("-j", type=int, default=1, help="signoff sim runs at once")
    parser.add_argument("--import", dest="imports", nargs=4, action="append", default=[],
                        metavar=("BENCH", "CORNER", "LOAD", "FOLDER"),
                        help="take a finished signoff sim folder instead of running it")
    parser.add_argument("--commit", help="commit of the imported runs, where it is known")
    parser.add_argument("--report-only", action="store_true", help="run nothing, write the report")
    args = parser.parse_args(argv)

    benches, rows, corners = read_config()
    benches = corner_benches(benches, rows, corners)
    chosen = args.bench.split(",") if args.bench else benches
    where = args.corner.split(",") if args.corner else corners
    loads = args.load.split(",")
    for names, known, what in ((chosen, benches, "bench"), (where, corners, "corner"),
                               (loads, list(LOADS), "wire load")):
        if unknown := [name for name in names if name not in known]:
            raise RunError(f"no {what} {', '.join(unknown)}; there are {', '.join(known)}")
    if args.j < 1:
        raise RunError("-j takes 1 or more")

    # take the imported folders first
    imported = set()
    for bench, corner, load, folder in args.imports:
        if bench not in benches or corner not in corners or load not in LOADS:
            raise RunError(f"--import {bench} {corner} {load}: unknown bench, corner or load")
        import_run(bench, corner, load, folder, args.commit)
        imported.add((bench, corner, load))

    # run the rest, longest benches first as the configuration lists them
    jobs = [] if args.report_only else [
        (bench, corner, load) for load in loads for corner in where for bench in chosen
        if (bench, corner, load) not in imported]
    print(f"{len(jobs)} runs, {args.j} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        done = list(pool.map(lambda job: run_one(*job), jobs))
    failed = [entry for entry in done if entry["fault"]]

    report(benches, rows, corners, collect(benches, corners))
    for entry in failed:
        print(f"failed: {entry['bench']} at {entry['corner']}, wire load {entry['load']}: "
              f"{entry['fault']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunError as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(2)
