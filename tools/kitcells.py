#!/usr/bin/env python3
"""Kit cells for ngspice from the ASAP7 schematic netlist"""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist"


def subcircuits(path):
    """Map each cell name to its header ports and body lines."""
    cells, name = {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = (fields[2:], [])
        elif fields and fields[0].lower() == ".ends":
            name = None
        elif name and fields and not line.startswith("*"):
            cells[name][1].append(fields)
    return cells


def convert(name, schematic, extracted):
    """Rewrite one cell with BSIM-CMG device names and the extracted view's port order."""
    if name not in schematic or name not in extracted:
        raise SystemExit(f"kitcells: {name} is not in the kit netlists")
    ports, body = schematic[name]
    order = extracted[name][0]
    if sorted(port.upper() for port in order) != sorted(port.upper() for port in ports):
        raise SystemExit(f"kitcells: {name} has different ports in its two views")
    lines = [f"* {name}, from the kit's schematic netlist by tools/kitcells.py",
             f".subckt {name} {' '.join(order)}"]
    for fields in body:
        if not fields[0].upper().startswith("M") or len(fields) < 6:
            raise SystemExit(f"kitcells: {name}: unexpected line {' '.join(fields)}")
        keep = [field for field in fields[6:] if re.match(r"(l|nfin)=", field, re.IGNORECASE)]
        lines.append(" ".join(["N" + fields[0], *fields[1:6], *keep]))

    # Load every inner net with the estimated wire
    inner = sorted({net for fields in body for net in fields[1:5]} - set(order) - set(ports))
    ground = next(port for port in order if port.upper() == "VSS")
    lines += [f"Cw_{net} {net} {ground} {{cwire}}" for net in inner]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: kitcells.py OUTDIR CELL...", file=sys.stderr)
        return 2
    schematic = subcircuits(KIT / "asap7sc7p5t_28_R.cdl")
    extracted = subcircuits(KIT / "asap7sc7p5t_28_R.sp")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # Write one file a cell
    for name in argv[2:]:
        (folder / f"{name}.sp").write_text(convert(name, schematic, extracted))
        print(f"kitcells: wrote {folder / name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
