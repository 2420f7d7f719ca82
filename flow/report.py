#!/usr/bin/env python3
"""Figures of the logic's flow from its own reports"""

import re
import sys
from pathlib import Path

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS = {"Watts": 1e3, "mW": 1.0, "uW": 1e-3, "nW": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def sections(text):
    """Split a report into its '== name' sections, which must end with '== end'."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("the report stops before its end line")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise ReportError(f"no {name} section")
    return parts[name]


def time_unit_ns(parts):
    """Nanoseconds in one time unit of report_units."""
    match = re.search(r"^\s*time\s+1(\w+)\s*$", section(parts, "units"), re.MULTILINE)
    if not match or match.group(1) not in TIME_UNITS:
        raise ReportError("no time unit in the units section")
    return TIME_UNITS[match.group(1)]


def worst_slack_ns(parts, name, kind, unit):
    """Worst slack of report_worst_slack, in ns."""
    lines = [line for line in section(parts, name).splitlines() if line.strip()]
    match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", lines[0].strip()) if lines else None
    if len(lines) != 1 or not match:
        raise ReportError(f"the {name} section holds no single worst slack line")
    return float(match.group(1)) * unit


def unconstrained(parts):
    """Findings of check_setup: unclocked register pins, unconstrained endpoints, ports without
    delays, loops. Each finding's pins are listed below it, indented."""
    count = 0
    for line in section(parts, "check_setup").splitlines():
        if not line.strip() or line.startswith("  "):
            continue
        match = re.match(r"^Warning: There (?:is|are) (\d+) (.+)\.$", line)
        if not match:
            raise ReportError(f"unread check_setup line: {line}")
        count += int(match.group(1))
    return count


def cell_count(parts):
    """Instances of the design, less physical-only cells, from report_cell_usage."""
    text = section(parts, "cells")
    total = re.search(r"^\s*Total\s+(\d+)", text, re.MULTILINE)
    if not total:
        raise ReportError("no total in the cells section")
    physical = 0
    for kind in ("Tap cell", "Fill cell", "Endcap cell"):
        match = re.search(rf"^\s*{kind}\s+(\d+)", text, re.MULTILINE)
        if match:
            physical += int(match.group(1))
    return int(total.group(1)) - physical


def total_power_mw(parts):
    """Total of report_power, in mW."""
    text = section(parts, "power")
    unit = re.search(r"^\s+Power\s+Power\s+Power\s+Power \((\w+)\)\s*$", text, re.MULTILINE)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise ReportError("no power unit in the power section")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError("no single total in the power section")
    internal, switching, leakage, total = map(float, rows[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-15:
        raise ReportError("the power total is not the sum of its parts")
    return total * POWER_UNITS[unit.group(1)]


def route_violations(log):
    """Violations left by the detailed router, from its log."""
    values = re.findall(r"Number of violations = (\d+)", log)
    if not values or "Complete detail routing" not in log:
        raise ReportError("the detailed route log has no final violation count")
    return int(values[-1])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def figures(work):
    """Every figure of the flow bench from the work folder of run.sh."""
    work = Path(work)
    log = read(work / "logs/asap7/ocafracmult_ctrl/base/5_2_route.log")
    result = {"route_violations": route_violations(log)}
    endpoints = 0
    for corner in ("slow", "fast"):
        parts = sections(read(work / f"timing/{corner}.rpt"))
        unit = time_unit_ns(parts)
        result[f"setup_slack_{corner}_ns"] = worst_slack_ns(parts, "setup", "max", unit)
        result[f"hold_slack_{corner}_ns"] = worst_slack_ns(parts, "hold", "min", unit)
        endpoints = max(endpoints, unconstrained(parts))
        result["cells"] = cell_count(parts)
    typical = sections(read(work / "timing/typical.rpt"))
    result["logic_power_mw"] = total_power_mw(typical)
    result["unconstrained_endpoints"] = endpoints
    return result


def constraint_figures(work):
    """Findings of check_setup on the synthesised logic, the larger count of both corners."""
    work = Path(work)
    counts = [unconstrained(sections(read(work / f"timing/{corner}.rpt")))
              for corner in ("slow", "fast")]
    return {"unconstrained_endpoints": max(counts)}


def main(argv):
    if len(argv) == 3 and argv[1] == "--constraints":
        try:
            values = constraint_figures(argv[2])
        except ReportError as error:
            print(f"flow report: {error}", file=sys.stderr)
            return 1
        print(f"unconstrained_endpoints = {values['unconstrained_endpoints']}   check_setup on "
              "the synthesised logic, larger count of the slow and fast corners")
        return 0
    if len(argv) != 2:
        print("usage: report.py [--constraints] WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"cells = {values['cells']}")
    print(f"route_violations = {values['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.4f}")
    print(f"unconstrained_endpoints = {values['unconstrained_endpoints']}")
    print(f"logic_power_mw = {values['logic_power_mw']:.4f} typical Liberty, ref 400 MHz, "
          f"div_clk 500 MHz, inputs 0.1 and samp 0.5 toggles a ref cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
