#!/usr/bin/env python3
"""Model table for the logic bench"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model/table_tt.json"

# Band ends and supply gain at tt, from the bands bench (CI run of commit e3d920e at
# tt_0p70v_25c). The model bench fits its band line on two bands near 3.2 GHz, which leaves
# the band search at 2.4 and 1.6 GHz several percent off, so the two outer bands set it here.
BANDS_RUN = "bands bench, CI run of commit e3d920e at tt_0p70v_25c"
BAND_ENDS = [(0, 1023, 6.4596e9), (63, 0, 0.97962e9)]
SUPPLY_GAIN = 0.656

# The logic bench reads only these keys of a model bench fit.
KEYS = ["corner", "vdd", "band", "fine", "frequency", "f0", "fine_gain", "fine_curve",
        "fine_points", "swing", "vcm", "polarity", "response_a", "response_ab", "curve",
        "timing"]


def fine_scale(table, code):
    """Frequency at a fine code relative to the fitted point."""
    offset = code - table["fine"]
    return 1 + table["fine_gain"] * offset + table["fine_curve"] * offset * offset


def band_period(table, ends):
    """Mean relative period step a band that puts the model's 1/f line through both ends."""
    slopes = []
    for band, code, frequency in ends:
        ratio = table["f0"] * fine_scale(table, code) / frequency
        slopes.append((ratio - 1) / (band - table["band"]))
    return sum(slopes) / len(slopes), slopes


def export(fit_path, run, output=TABLE):
    """Write the logic bench's table from one model bench fit."""
    fit = json.loads(Path(fit_path).read_text())
    missing = [key for key in KEYS + ["band_period"] if key not in fit]
    if missing:
        raise ValueError(f"{fit_path} lacks {', '.join(missing)}")
    table = {key: fit[key] for key in KEYS}
    slope, slopes = band_period(fit, BAND_ENDS)
    table["band_period"] = slope
    table["supply_gain"] = SUPPLY_GAIN
    table["generated"] = {
        "command": f"python3 model/export_table.py {fit_path} --run '{run}'",
        "model_run": run,
        "band_run": BANDS_RUN,
        "band_ends": BAND_ENDS,
        "band_period_ends": slopes,
        "band_period_model": fit["band_period"],
        "supply_gain_run": BANDS_RUN,
    }
    Path(output).write_text(json.dumps(table, indent=1) + "\n")
    return table


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", help="model_fit.json of a model bench run at tt_0p70v_25c, "
                        "or its run folder")
    parser.add_argument("--run", required=True, help="what made the run, for the table")
    parser.add_argument("--out", default=str(TABLE))
    options = parser.parse_args(argv)
    path = Path(options.fit)
    if path.is_dir():
        path = path / "model_fit.json"
    table = export(path, options.run, options.out)
    if table["corner"] != "tt_0p70v_25c":
        print(f"warning: the fit is from {table['corner']}, not tt_0p70v_25c", file=sys.stderr)
    print(f"wrote {options.out}: f0 {table['f0'] / 1e9:.4f} GHz at band {table['band']} fine "
          f"{table['fine']}, band period {table['band_period']:.5f} "
          f"(model bench {table['generated']['band_period_model']:.5f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
