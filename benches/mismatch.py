"""Seeded threshold mismatch"""

import math
import os
from pathlib import Path

import numpy as np

from simulator import BenchError


def netlist_subcircuits(paths, found=None, seen=None):
    """Device and instance lines of every subcircuit in the files, .include lines read in place.

    The first definition of a name is kept, as ngspice does.
    """
    found = {} if found is None else found
    seen = set() if seen is None else seen
    for path in map(Path, paths):
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise BenchError(f"{path}: netlist not found")
        name, body = None, []
        for raw in path.read_text().splitlines():
            fields = raw.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".include" and len(fields) > 1:
                netlist_subcircuits([path.parent / fields[1].strip("\"'")], found, seen)
            elif keyword == ".subckt":
                name, body = fields[1].lower(), []
            elif keyword.startswith(".ends") and name is not None:
                found.setdefault(name, body)
                name = None
            elif name is not None:
                body.append(fields)
    return found


def block_devices(subcircuits, name, prefix):
    """Every transistor under one subcircuit instance as (ngspice name, fin count).

    prefix is the instance path with a trailing dot (xsel.), or empty for the deck's own
    devices, and nested cells are followed.
    """
    if name.lower() not in subcircuits:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    devices = []
    for fields in subcircuits[name.lower()]:
        kind = fields[0][0].lower()
        if kind == "n":
            fins = [field for field in fields if field.lower().startswith("nfin=")]
            if not fins:
                raise BenchError(f"{name}: device {fields[0]} has no nfin")
            device = fields[0].lower()
            devices.append((f"n.{prefix}{device}" if prefix else device,
                            int(float(fins[0].split("=")[1]))))
        elif kind == "x":
            cell = next((field for field in reversed(fields[1:]) if "=" not in field), None)
            if cell is not None and cell.lower() in subcircuits:
                devices += block_devices(subcircuits, cell, f"{prefix}{fields[0].lower()}.")
    return devices


def vt_sigma():
    """Threshold sigma of a single-fin device, from the corner."""
    sigma_fin = float(os.environ.get("SIGNOFF_VT_SIGMA_FIN", "nan"))
    if not math.isfinite(sigma_fin) or sigma_fin <= 0:
        raise BenchError("SIGNOFF_VT_SIGMA_FIN is not set")
    return sigma_fin


def threshold_shifts(devices, seed, sigma_fin):
    """alter lines that give every device its seeded threshold shift (sigma over root fins)."""
    draws = np.random.default_rng(seed).standard_normal(len(devices))
    return [f"alter @{name}[delvtrand] = {sigma_fin / math.sqrt(fins) * draw:.6e}"
            for (name, fins), draw in zip(devices, draws)]


def seed_runs(devices, seeds, sigma_fin, tran, name, probes):
    """Control lines for the nominal circuit and every seed in one run, each written to
    name_sSEED.txt."""
    lines = []
    for seed in range(seeds + 1):
        if seed:
            lines += threshold_shifts(devices, seed, sigma_fin)
        lines += [tran, f"wrdata {name}_s{seed}.txt " + " ".join(probes), "destroy all"]
    return lines


def mismatch_figure(values):
    """Larger of 3 sigma over the seeds and the worst seed, for signed values (one per seed)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError("need one finite value for each of at least three seeds")
    return max(3 * float(np.std(values, ddof=1)), float(np.max(np.abs(values))))
