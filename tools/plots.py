#!/usr/bin/env python3
"""Datasheet plots from the bench runs"""

import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

MODEL_TT = ROOT / "build/signoff/ocafracmult/spec/model/tt_0p70v_25c"


def band_table(log):
    """Read the band table that the bands bench prints."""
    rows = []
    for line in Path(log).read_text().splitlines():
        match = re.match(r"\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$", line)
        if match:
            rows.append([float(value) for value in match.groups()[:3]])
    if len(rows) != 64:
        raise SystemExit(f"plots: {log} holds {len(rows)} band rows, not 64")
    return np.array(rows)


def tuning_plot(logs, out):
    """Fine range of every band at each corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, log in logs:
        table = band_table(log)
        for band, low, high in table:
            axes.plot([band, band], [low, high], color={"tt": "k", "ss": "b", "ff": "r"}[corner[:2]],
                      linewidth=2)
        axes.plot([], [], color={"tt": "k", "ss": "b", "ff": "r"}[corner[:2]], label=corner)
    axes.axhspan(2.4, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency, fine 0 to 1023 (GHz)")
    axes.set_yscale("log")
    axes.legend(fontsize=8)
    axes.set_title("Ring tuning (schematic, bands bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def lock_plot(folder, out):
    """Edge offset against the reference, four cycles apart, and the fine code, from the loop
    bench's transistor run started in lock."""
    probes = ["v(ref)", "v(clk_out)"] + [f"v(fine{k}_in)" for k in range(10)]
    data = measure.read_wrdata(str(Path(folder) / "lock_step.txt"), probes)
    t = data["time"]
    vdd = float(np.median(data["v(ref)"][data["v(ref)"] > np.max(data["v(ref)"]) / 2]))
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    offset = (ref - measure.edge_before(out_edges, ref)) * 1e12
    code = sum((np.interp(ref, t, data[f"v(fine{k}_in)"]) > vdd / 2) * 2**k for k in range(10))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    cycles = np.arange(ref.size)
    for phase in range(4):
        upper.plot(cycles[phase::4], offset[phase::4], marker=".", label=f"pattern step {phase}")
    upper.set_ylabel("ref edge minus last\noutput edge (ps)")
    upper.legend(fontsize=7, ncol=4)
    lower.step(cycles, code, where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    upper.set_title("Quarter lock at 29/4 and a 20 ps reference step, typical corner\n"
                    "(schematic, loop bench's run started in lock)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def phase_noise_plot(folder, out):
    """SSB phase noise by source in quarter mode, with the fallback total, from the model bench's
    noise budget."""
    path = Path(folder) / "noise_budget.json"
    if not path.is_file():
        raise SystemExit(f"plots: no noise budget in {folder}; run the model bench at "
                         "tt_0p70v_25c first")
    modes = json.loads(path.read_text())["modes"]
    if set(modes) != {"fallback", "quarter"}:
        raise SystemExit(f"plots: {path} holds modes {sorted(modes)}, not fallback and quarter")
    labels = {"ring": "ring devices", "dac": "DAC and bias", "buffers": "tap and output buffers",
              "injection": "injection path", "reference": "reference"}
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    quarter = modes["quarter"]
    fallback = modes["fallback"]
    offset = np.array(quarter["offset_hz"])
    axes.semilogx(offset, quarter["ssb_dbc_hz"]["total"], color="0.6", linewidth=4,
                  label=f"quarter total, {quarter['sigma_ps']['total']:.2f} ps")
    axes.semilogx(fallback["offset_hz"], fallback["ssb_dbc_hz"]["total"], color="k",
                  linestyle="--", label=f"fallback total, {fallback['sigma_ps']['total']:.2f} ps")
    for source, label in labels.items():
        axes.semilogx(offset, quarter["ssb_dbc_hz"][source], linewidth=1.2,
                      label=f"{label}, {quarter['sigma_ps'][source]:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.set_title(f"Phase noise at {quarter['f0_hz'] / 1e9:.2f} GHz, quarter mode (estimate, "
                   "model bench at tt, tools/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(argv):
    if argv[1:2] == ["phase-noise"]:
        model = Path(argv[2]) if len(argv) > 2 else MODEL_TT
        phase_noise_plot(model, ROOT / "doc/plots/phase_noise.png")
        return
    bands = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/ocafracmult/spec/bands"
    loop = Path(argv[2]) if len(argv) > 2 else ROOT / "build/signoff/ocafracmult/spec/loop/tt_0p70v_25c"
    logs = [(corner, bands / corner / "command.log")
            for corner in ("ss_0p665v_125c", "tt_0p70v_25c", "ff_0p735v_m40c")]
    logs = [(corner, log) for corner, log in logs if log.is_file() and "f_high_ghz" in log.read_text()]
    if not logs:
        raise SystemExit(f"plots: no finished bands run under {bands}; run make check first")
    tuning_plot(logs, ROOT / "doc/plots/tuning.png")
    lock_plot(loop, ROOT / "doc/plots/lock_tt.png")
    phase_noise_plot(MODEL_TT, ROOT / "doc/plots/phase_noise.png")


if __name__ == "__main__":
    main(sys.argv)
