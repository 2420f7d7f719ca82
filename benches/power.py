"""Supply power of the analog top locked at 10"""

import math
import re

import numpy as np

import measure
from loop import TRACK_SHIFT, align_start, build_logic, logic_block
from simulator import (BAND_BITS, FINE_BITS, REF_HZ, REF_PERIOD, ROOT, BenchError, code_sources,
                       controls, free_frequency, loads, preset_codes, read_run,
                       reference_source, ring_ic, top_instance)

# Fallback at 10, pair A alone. The tracking logic drives midscale for the first two reference
# cycles, until its reset synchroniser loads the initial code, so the ring meets the first pulses
# about 40 ps from where the injection holds it at tt. That error closes by about a third a
# cycle, so the window opens after ten cycles.
RATIO = 10
PAIRS = (0,)

# Free-running codes for 40/4 at the typical corner, where power is judged, from
# `CODES_RATIO=40 python3 benches/bench.py codes` at the corner's own wire load
PRESETS = {"tt_0p70v_25c": (7, 341, "codes bench at tt_0p70v_25c: 3.99998 GHz")}
SETTLE_CYCLES = 10
AVERAGE_CYCLES = 8

# Blocks of each share, by level and instance name. The reference receiver sits with the pulse
# path, whose first stage it feeds, and the logic's input inverters on samp[5:0] with the
# samplers that drive them.
SHARES = {
    "ring": ("ring cells with fine DAC and bias", [("ring", r"xbias|xdac")]),
    "tap_buf": ("tap buffers", [("ring", r"xt\d")]),
    "clk_mux_out_buf": ("clock mux and output buffer", [("top", r"xmux|xout")]),
    "div8": ("divide-by-8", [("top", r"xdiv")]),
    "pulse_path": ("reference receiver, pulse generator and selector",
                   [("top", r"xrf\d|xpg|xps")]),
    "sampler": ("samplers and their logic input inverters", [("ring", r"xq\d"), ("top", r"xl\d")]),
    "code_drivers": ("kit inverters on codes and controls",
                     [("top", r"xb\d|xf\d|xg|xw\d|xe\d|xs\d")]),
}

# Typical power budget of the plan at 4.0 GHz, mW (the code drivers have no line of their own)
BUDGET_MW = {"ring": 4.0, "tap_buf": 0.8, "clk_mux_out_buf": 0.6, "div8": 0.4,
             "pulse_path": 0.6, "sampler": 0.1}
ANALOG_BUDGET_MW = 6.5

# The ring instance of the top is split again inside the ring
NESTED = {"top": ("xring", "ring")}


def _waveform(t, value):
    time = np.asarray(t, dtype=float)
    data = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or data.shape != time.shape:
        raise ValueError(f"need a waveform of at least 2 points, got {data.shape} against "
                         f"{time.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data))):
        raise ValueError("NaN or infinite value in waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return time, data


def cycle_mean(t, value, start, stop, period):
    """Mean of a waveform over the whole periods from start that fit before stop.

    Returns the mean and the number of periods. The window is cut to whole periods, and a
    window shorter than one period or one that the waveform does not cover fails.
    """
    time, data = _waveform(t, value)
    start, stop, period = float(start), float(stop), float(period)
    if not (math.isfinite(start) and math.isfinite(stop) and math.isfinite(period)):
        raise ValueError("start, stop and period must be finite")
    if period <= 0:
        raise ValueError(f"period {period:g} is not positive")

    # cut to whole periods, forgiving a rounding of the span
    cycles = int(math.floor((stop - start) / period + 1e-6))
    if cycles < 1:
        raise ValueError(f"window of {(stop - start) / period:.3f} periods holds no whole period")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.6e} to {end:.6e} s lies outside the data "
                         f"({time[0]:.6e} to {time[-1]:.6e} s)")

    # integrate by trapezoids, with both window ends interpolated
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, data)], data[inside],
                             [np.interp(end, time, data)]])
    area = float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
    return area / (end - start), cycles


def share_error_pct(total, shares):
    """Difference of the sum of the shares from the total, in % of the total."""
    values = np.asarray(list(shares), dtype=float)
    if values.size == 0:
        raise ValueError("no shares")
    total = float(total)
    if not (math.isfinite(total) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite power")
    if total <= 0:
        raise ValueError(f"total {total:g} is not positive")
    return abs(float(np.sum(values)) - total) / total * 100


def edge_counts(out_edges, ref_edges):
    """Output edges in each reference cycle, from each reference edge up to the next."""
    output = np.asarray(out_edges, dtype=float)
    reference = np.asarray(ref_edges, dtype=float)
    if reference.ndim != 1 or reference.size < 2:
        raise ValueError("need at least two reference edges")
    if output.ndim != 1 or output.size == 0:
        raise ValueError("no output edges")
    for name, edges in (("output", output), ("reference", reference)):
        if not np.all(np.isfinite(edges)):
            raise ValueError(f"NaN or infinite {name} edge")
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges are not increasing")
    if output[0] > reference[0] or output[-1] < reference[-1]:
        raise ValueError("the output edges do not cover the reference window")
    index = np.searchsorted(output, reference, side="left")
    return np.diff(index)


def lock_error_ppm(out_edges, ref_edges, ratio):
    """Output frequency against ratio times the reference over the window, in ppm.

    The span runs from the first output edge at or after the first reference edge to the first
    at or after the last, so it holds whole output periods.
    """
    counts = edge_counts(out_edges, ref_edges)
    output = np.asarray(out_edges, dtype=float)
    reference = np.asarray(ref_edges, dtype=float)
    if not ratio > 0:
        raise ValueError(f"ratio {ratio} is not positive")
    first = int(np.searchsorted(output, reference[0], side="left"))
    last = first + int(np.sum(counts))
    if last >= output.size:
        raise ValueError("no output edge after the last reference edge")
    periods = last - first
    if periods < 1:
        raise ValueError("no output period inside the window")
    output_hz = periods / (output[last] - output[first])
    reference_hz = (reference.size - 1) / (reference[-1] - reference[0])
    return (output_hz / (ratio * reference_hz) - 1) * 1e6


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supply(text, name):
    """One subcircuit of a netlist with every instance's vdd pin fed through its own 0 V source.

    Returns the new netlist and the instances split. Any other element on vdd fails, because
    its current would fall outside every share.
    """
    lines = logical_lines(text)
    inside = False
    split = []
    result = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and head == ".ends":
            result += [f"Vp_{instance} vdd vdd_{instance} 0" for instance in split]
            inside = False
        elif inside and words and not head.startswith("*"):
            nodes = [word for word in words[1:] if "=" not in word]
            if head.startswith("x"):
                ports = nodes[:-1]
                if "vdd" in ports:
                    ports = [f"vdd_{head}" if port == "vdd" else port for port in ports]
                    split.append(head)
                    line = " ".join([words[0], *ports, nodes[-1],
                                     *[word for word in words[1:] if "=" in word]])
            elif "vdd" in nodes:
                raise BenchError(f"{name}: element {words[0]} sits on vdd outside every block")
        result.append(line)
    if not split:
        raise BenchError(f"no subcircuit {name} with instances on vdd")
    return "\n".join(result) + "\n", split


def share_members(levels):
    """Branch current names of each share, checking that every split instance has one share."""
    names = {"top": "v.xtop.vp_{}#branch", "ring": "v.xtop.xring.vp_{}#branch"}
    members = {share: [] for share in SHARES}
    owner = {}
    for level, instances in levels.items():
        for instance in instances:
            if NESTED.get(level, (None,))[0] == instance:
                continue
            found = [share for share, (_, groups) in SHARES.items()
                     for group_level, pattern in groups
                     if group_level == level and re.fullmatch(pattern, instance)]
            if len(found) != 1:
                raise BenchError(f"{level} instance {instance} on vdd falls in "
                                 f"{len(found)} shares")
            owner[(level, instance)] = found[0]
            members[found[0]].append(names[level].format(instance))
    empty = [share for share, branches in members.items() if not branches]
    if empty:
        raise BenchError("no instance in share " + ", ".join(empty))
    return members, owner


def split_netlists(sim):
    """Run-time copies of the top and the ring with every block on its own supply branch."""
    levels = {}
    paths = {}
    for level in ("top", "ring"):
        source = ROOT / f"spice/{level}.sp"
        text, levels[level] = split_supply(source.read_text(), level)
        paths[level] = sim.folder / f"{level}_split.sp"
        paths[level].write_text(f"* {level} of spice/{level}.sp, each block on its own vdd "
                                "branch\n" + text)
    members, owner = share_members(levels)
    print("supply branches:")
    for share, (words, _) in SHARES.items():
        blocks = " ".join(instance for (level, instance), name in owner.items() if name == share)
        print(f"  {share}: {words} ({blocks})")
    return paths, members


def power_deck(sim, name, band, fine, delay, paths, members, stop):
    """The whole analog top in fallback at 10 with the tracking RTL, every block on its own
    supply branch."""
    vdd = sim.corner["vdd"]
    preamble = sim.preamble(f"power {name}")
    for level in ("ring", "top"):
        include = f".include {ROOT / f'spice/{level}.sp'}"
        if include not in preamble:
            raise BenchError(f"the preamble does not include spice/{level}.sp")
        preamble = preamble.replace(include, f".include {paths[level]}")
    top = top_instance([f"fine{k}_in" for k in range(FINE_BITS)])
    if not top.endswith(" vdd vss top"):
        raise BenchError("the top instance does not end on vdd and vss")
    top = top[:-len(" vdd vss top")] + " vdd_top vss top"
    branches = [branch for share in SHARES for branch in members[share]]
    probes = ["v(ref)", "v(clk_out)", "v(div_clk)", "v(vdd_top)", "i(vtop)"] + branches \
        + [f"v(fine{k}_in)" for k in range(FINE_BITS)]
    deck = [preamble, reference_source(delay), loads(), top, "Vtop vdd vdd_top 0"]
    deck += code_sources("band", band, BAND_BITS, vdd, inverted=True)
    # let the tracking RTL drive A and B, which routes A alone at an integer ratio
    deck += [line for line in controls(vdd, PAIRS, True) if line.split()[0] not in ("Ven0", "Ven3")]
    deck += [logic_block(vdd, fine, 4 * RATIO, delay + REF_PERIOD, TRACK_SHIFT)]
    deck += [ring_ic(vdd), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(probes), "run",
             f"wrdata {name}.txt " + " ".join(probes),
             "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    return read_run(sim, name, probes, stop)


def power_bench(sim):
    vdd = sim.corner["vdd"]
    target = RATIO * REF_HZ

    # free-running codes with injection off
    band, fine = preset_codes(sim, PRESETS, target, 0)
    frequency = free_frequency(sim, band, fine)
    print(f"free-running at {frequency / 1e9:.5f} GHz, {(frequency / target - 1) * 100:+.3f} % "
          "from 40/4", flush=True)

    # start with A rising at the strobe, which sits at the injection null
    build_logic(sim)
    delay = align_start(sim, band, fine, frequency, target_deg=0.0)

    # run the split top locked at 10
    paths, members = split_netlists(sim)
    cycles = SETTLE_CYCLES + AVERAGE_CYCLES
    stop = delay + (cycles + 0.75) * REF_PERIOD
    data = power_deck(sim, "power", band, fine, delay, paths, members, stop)
    t = data["time"]

    # place the window on whole reference cycles after the settling ones
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > delay]
    if ref_edges.size < cycles + 1:
        raise BenchError(f"power run: {ref_edges.size} reference edges, {cycles + 1} needed")
    window = ref_edges[SETTLE_CYCLES:cycles + 1]
    period = (window[-1] - window[0]) / AVERAGE_CYCLES

    # check the lock over the window
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    try:
        counts = edge_counts(out_edges, window)
        error_ppm = lock_error_ppm(out_edges, window, RATIO)
        every = edge_counts(out_edges, ref_edges[:cycles + 1])
    except ValueError as error:
        raise BenchError(f"power run: {error}") from error
    offsets = measure.edge_before(out_edges, ref_edges[1:cycles + 1]) - ref_edges[1:cycles + 1]
    code = np.zeros(cycles)
    for k in range(FINE_BITS):
        code += (np.interp(ref_edges[1:cycles + 1], t, data[f"v(fine{k}_in)"]) > vdd / 2) * 2**k
    print("cycle  output edges  last one before the next reference edge (ps)  fine code")
    for k in range(cycles):
        mark = "  window" if k >= SETTLE_CYCLES else ""
        print(f"  {k:3d} {every[k]:6d} {offsets[k] * 1e12:+14.3f} {int(code[k]):14d}{mark}")
    count_error = int(np.sum(np.abs(counts - RATIO)))
    divided = measure.crossings(t, data["v(div_clk)"], vdd / 2, "rise")
    divided = int(np.sum((divided >= window[0]) & (divided < window[-1])))
    print(f"window: {int(np.sum(counts))} output edges ({RATIO * AVERAGE_CYCLES} expected), "
          f"{divided} div_clk edges ({RATIO * AVERAGE_CYCLES // 8} expected), "
          f"{error_ppm:+.3f} ppm against {RATIO} times the reference", flush=True)

    # average each supply branch over the window
    def average_mw(current):
        try:
            mean, whole = cycle_mean(t, data["v(vdd_top)"] * data[current], window[0],
                                     window[-1], period)
        except ValueError as error:
            raise BenchError(f"power run, {current}: {error}") from error
        if whole != AVERAGE_CYCLES:
            raise BenchError(f"power run: {whole} whole cycles in the window, "
                             f"{AVERAGE_CYCLES} expected")
        return mean * 1e3

    total = average_mw("i(vtop)")
    shares = {share: sum(average_mw(branch) for branch in members[share]) for share in SHARES}
    try:
        share_error = share_error_pct(total, shares.values())
    except ValueError as error:
        raise BenchError(f"power run: {error}") from error

    # compare with the plan's budget
    print(f"power over reference cycles {SETTLE_CYCLES} to {cycles} "
          f"({AVERAGE_CYCLES} whole cycles), against the plan's typical budget:")
    print("  share              mW    budget mW  of budget")
    for share, value in shares.items():
        budget = BUDGET_MW.get(share)
        if budget is None:
            print(f"  {share:16s} {value:7.3f}   no line")
        else:
            flag = "  over budget" if value > budget else ""
            print(f"  {share:16s} {value:7.3f} {budget:9.1f} {value / budget * 100:8.0f} %{flag}")
    print(f"  {'sum of shares':16s} {sum(shares.values()):7.3f}")
    print(f"  {'analog top':16s} {total:7.3f} {ANALOG_BUDGET_MW:9.1f} "
          f"{total / ANALOG_BUDGET_MW * 100:8.0f} %")

    # print the figures, each with its run
    run = "schematic run locked at 10 in fallback, tracking RTL at its tracking gain"
    print(f"band_code = {band}   code search with injection off")
    print(f"fine_code = {fine}   code search with injection off")
    print(f"free_running_ghz = {frequency / 1e9:.5f}   free run at the searched codes")
    print(f"analog_mw = {total:.4f}   {run}")
    for share, value in shares.items():
        print(f"{share}_mw = {value:.4f}   {run}")
    print(f"share_error_pct = {share_error:.3g}   {run}")
    print(f"lock_count_error = {count_error}   {run}, {AVERAGE_CYCLES} cycles")
    print(f"freq_error_ppm = {abs(error_ppm):.3f}   {run}, {AVERAGE_CYCLES} cycles")
    print(f"power_run_s = {sim.seconds['power']:.0f}")
    print(f"bench_s = {sum(sim.seconds.values()):.0f}")
