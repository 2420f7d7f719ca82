"""Band table and supply sensitivity of the ring with its pair loads"""

import numpy as np

import measure
from simulator import (BAND_BITS, FINE_BITS, FINE_TOP, ROOT, BenchError, code_sources,
                       read_run, ring_ic)


def ring_deck(sim, title):
    """The ring with its pair loads, codes through kit inverters, injection and strobe off."""
    lines = [
        f"* {title}",
        f".include {sim.corner['header']}",
        f".include {sim.corner['netlist']}",
        f".include {ROOT / 'spice/ring.sp'}",
        "Vdd vdd 0 PWL(0 0 100p {vdd})",
        "Vss vss 0 0",
        "Voff off 0 0",
        "xring band0 band1 band2 band3 band4 band5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9",
        "+ off off off off off off off samp0 samp1 samp2 samp3 samp4 samp5 tap0 vdd vss ring",
        "Ct0 tap0 vss {1.5f*cscale}",
    ]
    for k in range(BAND_BITS):
        lines += [f"xb{k} vss vdd band{k}_n_in band{k} INVx3_ASAP7_75t_R", f"Cwb{k} band{k} vss {{cwire}}"]
    for k in range(FINE_BITS):
        lines += [f"xf{k} vss vdd fine{k}_in fn{k} INVx1_ASAP7_75t_R", f"Cwf{k} fn{k} vss {{cwire}}"]
    for k in range(6):
        lines += [f"xl{k} vss vdd samp{k} samp{k}_n INVx1_ASAP7_75t_R", f"Cwl{k} samp{k}_n vss {{cwire}}"]
    return lines


def band_sweep(sim, name, fine, bands, segments, vdd_scale=1.0):
    """Step the band code through one transient at a fixed fine code."""
    vdd = sim.corner["vdd"]
    deck = ring_deck(sim, f"band sweep {name}")
    if vdd_scale != 1.0:
        deck = [line.replace("PWL(0 0 100p {vdd})", f"PWL(0 0 100p {{vdd*{vdd_scale}}})")
                for line in deck]
    starts = np.concatenate([[0.0], np.cumsum(segments)])
    for k in range(BAND_BITS):
        points = []
        for index, band in enumerate(bands):
            level = 0 if (band >> k) & 1 else vdd
            points += [f"{starts[index] + (20e-12 if index else 0):.6e} {level}",
                       f"{starts[index + 1]:.6e} {level}"]
        deck.append(f"Vband{k} band{k}_n_in 0 PWL(" + " ".join(points) + ")")
    deck += code_sources("fine", fine, FINE_BITS, vdd)
    stop = starts[-1]
    ring = "xring"
    deck += [ring_ic(vdd).replace("xtop.xring", ring), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    probes = [f"v({ring}.p0)", f"v({ring}.p6)"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
             "run", f"wrdata {name}.txt " + " ".join(probes), "echo bench_done", "quit",
             ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    data = read_run(sim, name, probes, stop)
    both = np.sort(np.concatenate([
        measure.diff_crossings(data["time"], data[probes[0]], data[probes[1]], direction)
        for direction in ("rise", "fall")]))
    result = {}
    for index, band in enumerate(bands):
        inside = both[(both > starts[index] + BAND_SETTLE) & (both < starts[index + 1])]
        if inside.size < 4:
            raise BenchError(f"{name}: band {band} gave {inside.size} crossings")
        result[band] = measure.frequency(inside) / 2
    return result


BAND_SETTLE = 0.35e-9
BAND_PERIODS = 2.6


def band_segments(ends, bands):
    """Segment lengths from a 1/f line between the measured end bands."""
    (first, f_first), (last, f_last) = ends
    lengths = []
    for band in bands:
        period = 1 / f_first + (band - first) / (last - first) * (1 / f_last - 1 / f_first)
        lengths.append(BAND_SETTLE + BAND_PERIODS * period * 1.15)
    return np.array(lengths)


def bands_bench(sim):
    top_band = 2**BAND_BITS - 1
    bands = list(range(2**BAND_BITS))
    middle = 2**(FINE_BITS - 1)

    # size the segments from the two end bands
    ends = {}
    for fine in (0, FINE_TOP):
        edge = band_sweep(sim, f"ends_fine{fine}", fine, [0, top_band], [3e-9, 4.5e-9])
        ends[fine] = [(0, edge[0]), (top_band, edge[top_band])]
    low = band_sweep(sim, "bands_fine0", 0, bands, band_segments(ends[0], bands))
    high = band_sweep(sim, "bands_fine_top", FINE_TOP, bands, band_segments(ends[FINE_TOP], bands))
    table = [(band, low[band], high[band]) for band in bands]
    print("band f_fine0_ghz f_fine_top_ghz range_pct")
    for band, f_low, f_high in table:
        print(f"{band:4d} {f_low / 1e9:10.4f} {f_high / 1e9:10.4f} {(f_high / f_low - 1) * 100:8.2f}")
    overlap, pair = measure.band_overlap_pct(table)
    f_low, f_high = measure.band_ends(table)
    ranges = [(f_top / f_bottom - 1) * 100 for _, f_bottom, f_top in table]

    # supply sensitivity at mid band and mid code
    vdd = sim.corner["vdd"]
    nominal = band_sweep(sim, "supply_nom", middle, [32], [3e-9])[32]
    raised = band_sweep(sim, "supply_up", middle, [32], [3e-9], 1.01)[32]
    sensitivity = measure.supply_sensitivity(nominal, raised, vdd, vdd * 1.01)

    print(f"overlap_band = {min(pair)}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"fine_range_min_pct = {min(ranges):.2f}")
    print(f"bank_ratio = {high[0] / high[top_band]:.3f}")
    print(f"supply_sens = {sensitivity:.3f}")
