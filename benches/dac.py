"""Unary fine DAC steps and re-centre jumps"""

import re

import numpy as np

from loop import PRESETS
from mismatch import block_devices, netlist_subcircuits, threshold_shifts, vt_sigma
from simulator import (BAND_BITS, FINE_BITS, REF_PERIOD, ROOT, BenchError, bits, feed_precharge,
                       read_run)

COARSE_CELLS = 29
TRACK_CELLS = 104
COARSE_MID = COARSE_CELLS // 2
SEEDS = 30

# Current added at vring for the conversion, either side of the locked point
PROBE_AMPS = 3e-6
PROBE_START = 3e-9
PROBE_PERIODS = 6

# Code edge of the transient case and the delays at which it is read
EDGE_TIME = 5e-9
EDGE_RAMP = 20e-12
EDGE_DELAYS = (REF_PERIOD, 100e-9)
EDGE_STOP = EDGE_TIME + 105e-9

# Each code line is driven through about the pull of a kit INVx1 (three rvt fins) near its rail
# at tt, 2 to 2.5 kOhm.
DRIVE_OHMS = 2.5e3

# A one-LSB step is about 2e-4 of the current through vring, under ngspice's default reltol of
# 1e-3, so the transient tightens reltol and caps its step.
EDGE_RELTOL = 1e-5
EDGE_MAX_STEP = 50e-12


def tracking_steps(currents):
    """Step of every tracking code from the currents at codes 0 to M (last axis)."""
    return np.diff(np.asarray(currents, dtype=float), axis=-1)


def larger_of(nominal, seeds, side):
    """Larger of 3 sigma over the seeds and the worst seed, taken toward one side.

    nominal holds one value per item and seeds one row per seed. side "low" gives the smaller
    of nominal - 3 sigma and the lowest seed, "high" the larger of nominal + 3 sigma and the
    highest seed.
    """
    nominal = np.asarray(nominal, dtype=float)
    seeds = np.asarray(seeds, dtype=float)
    if seeds.ndim != 2 or seeds.shape[0] < 3 or seeds.shape[1:] != nominal.shape:
        raise BenchError("need one row of values for each of at least three seeds")
    if not (np.all(np.isfinite(seeds)) and np.all(np.isfinite(nominal))):
        raise BenchError("a value is not finite")
    sigma = seeds.std(axis=0, ddof=1)
    if side == "low":
        return np.minimum(nominal - 3 * sigma, seeds.min(axis=0))
    if side == "high":
        return np.maximum(nominal + 3 * sigma, seeds.max(axis=0))
    raise BenchError(f"unknown side {side}")


def step_figures(nominal, seeds):
    """Nominal step and the smallest and largest step over it, from tracking-code currents."""
    steps = tracking_steps(nominal)
    seed_steps = tracking_steps(seeds)
    step = float(steps.mean())
    if not step > 0:
        raise BenchError("the nominal tracking segment does not add current")
    low = larger_of(steps, seed_steps, "low")
    high = larger_of(steps, seed_steps, "high")
    own = seed_steps / seed_steps.mean(axis=-1, keepdims=True)
    own_low = larger_of(steps / step, own, "low")
    own_high = larger_of(steps / step, own, "high")
    gains = seed_steps.mean(axis=-1) / step
    return {"step": step, "min_ratio": float(low.min()) / step,
            "max_ratio": float(high.max()) / step,
            "own_min_ratio": float(own_low.min()), "own_max_ratio": float(own_high.max()),
            "gain_sigma": float(gains.std(ddof=1)),
            "worst_low_code": int(low.argmin()) + 1, "worst_high_code": int(high.argmax()) + 1}


def recentre_jumps(coarse, levels):
    """Change of current at every up and down re-centre, one column each, a row per circuit.

    coarse maps each tracking level to its currents at coarse counts 0 to N. An up re-centre
    goes from count k at the top level to k + 1 at the middle one, a down re-centre from k + 1
    at the bottom level to k at the middle one.
    """
    if len(levels) != 3 or any(level not in coarse for level in levels):
        raise BenchError(f"need the coarse counts at three tracking levels, not {levels}")
    down, middle, up = [np.asarray(coarse[level], dtype=float) for level in levels]
    if down.ndim != 2 or down.shape[1] < 2 or not down.shape == middle.shape == up.shape:
        raise BenchError("need one table of coarse counts per level, all of one shape")
    jumps_up = middle[:, 1:] - up[:, :-1]
    jumps_down = middle[:, :-1] - down[:, 1:]
    return np.concatenate([jumps_up, jumps_down], axis=1)


def jump_figure(nominal, seeds):
    """Largest re-centre jump by size, the larger of |nominal| + 3 sigma and the worst seed."""
    nominal = np.asarray(nominal, dtype=float)
    seeds = np.asarray(seeds, dtype=float)
    if seeds.ndim != 2 or seeds.shape[0] < 3 or seeds.shape[1:] != nominal.shape:
        raise BenchError("need one row of jumps for each of at least three seeds")
    if not (np.all(np.isfinite(seeds)) and np.all(np.isfinite(nominal))):
        raise BenchError("a jump is not finite")
    sigma = seeds.std(axis=0, ddof=1)
    return float(np.maximum(np.abs(nominal) + 3 * sigma, np.abs(seeds).max(axis=0)).max())


def ring_lines(sim, band, fine):
    """The ring at its preset codes, with a current source into its supply node."""
    band_nodes = ["high" if bit else "off" for bit in bits(band, BAND_BITS)]
    fine_nodes = ["off" if bit else "high" for bit in bits(fine, FINE_BITS)]
    return [f"* dac conversion at band {band} fine {fine}", f".include {sim.corner['header']}",
            f".include {sim.corner['netlist']}", f".include {ROOT / 'spice/ring.sp'}",
            "Vdd vdd 0 PWL(0 0 100p {vdd})", "Vss vss 0 0", "Vhigh high 0 {vdd}", "Voff off 0 0",
            "xring " + " ".join(band_nodes + fine_nodes),
            "+ off off off off off off off q0 q1 q2 q3 q4 q5 tap vdd vss ring",
            "Ctap tap vss {1.5f*cscale}",
            *feed_precharge("xring.vbp", "xring.xdac"),
            "Iprobe vdd xring.vring dc 0",
            ".ic v(xring.p0)=0.3 v(xring.p6)=0 v(xring.p1)=0.25 v(xring.p7)=0.05",
            "+ v(xring.p2)=0.15 v(xring.p8)=0.15 v(xring.p3)=0.05 v(xring.p9)=0.25",
            "+ v(xring.p4)=0.05 v(xring.p10)=0.25 v(xring.p5)=0.15 v(xring.p11)=0.15"]


def ring_conversion(sim):
    """Ring frequency per current added at vring, and vring, at the preset codes.

    Two transistor runs of the ring with today's DAC at the 29/4 preset, with 3 uA taken from
    and added to vring, give the slope over the same settling window, so the period creep after
    the .ic start cancels. vring is the mean of the two runs.
    """
    corner = sim.corner["corner"]
    if corner not in PRESETS:
        raise BenchError(f"no preset codes for {corner}")
    band, fine, _ = PRESETS[corner]
    stop = PROBE_START + (PROBE_PERIODS + 1.5) / 2.9e9
    lines = ring_lines(sim, band, fine)
    lines += [f".tran 1p {stop:.4e} 0 {sim.max_step:.1e} uic", ".control",
              f"foreach current {-PROBE_AMPS:.3e} {PROBE_AMPS:.3e}",
              "  alter iprobe dc = $current", "  run",
              "  let pair = v(xring.p0) - v(xring.p6)",
              f"  meas tran first when pair=0 rise=1 td={PROBE_START:.3e}",
              f"  meas tran last when pair=0 rise={PROBE_PERIODS + 1} td={PROBE_START:.3e}",
              f"  let frequency = {PROBE_PERIODS} / (last - first)",
              "  meas tran supply avg v(xring.vring) from=$&first to=$&last",
              "  echo \"probe $current $&frequency $&supply\"", "  destroy all", "end",
              "echo bench_done", "quit", ".endc", ".end", ""]
    log = sim.run("conversion", "\n".join(lines))
    found = re.findall(r"^probe (\S+) (\S+) (\S+)", log, re.MULTILINE)
    if len(found) != 2:
        raise BenchError(f"conversion: {len(found)} of 2 ring runs measured")
    (_, low_f, low_v), (_, high_f, high_v) = [(float(a), float(b), float(c)) for a, b, c in found]
    frequency = (low_f + high_f) / 2
    pct_per_amp = (high_f - low_f) / frequency / (2 * PROBE_AMPS) * 100
    vring = (low_v + high_v) / 2
    print(f"ring at band {band} fine {fine}: {low_f / 1e9:.5f} and {high_f / 1e9:.5f} GHz "
          f"at -/+{PROBE_AMPS * 1e6:.0f} uA, vring {vring:.4f} V", flush=True)
    return frequency, vring, pct_per_amp


def run_recovered(sim, name, deck):
    """Run a DC deck, accepting singular-matrix warnings that ngspice's stepping got past.

    A large jump of the code state can leave Newton on a singular matrix for a moment, and
    ngspice then finishes the point by gmin or source stepping. A point that no stepping
    finishes, or any other error, still fails the run.
    """
    try:
        return sim.run(name, deck)
    except BenchError as error:
        if "singular matrix" not in str(error).lower():
            raise
    log = (sim.folder / f"{name}.log").read_text()
    hazards = r"^\s*(error|fatal)|aborted|too small|source stepping failed|solution failed"
    failures = [line for line in log.splitlines() if re.search(hazards, line, re.IGNORECASE)]
    if failures or "bench_done" not in log:
        raise BenchError(f"{name}: {failures[0].strip() if failures else 'no end'} (see log)")
    count = len(re.findall(r"singular matrix", log))
    print(f"  {name}: {count} singular-matrix warnings, each passed by stepping", flush=True)
    return log


def dac_states(levels):
    """Code states of one sweep as (coarse count, tracking count): the tracking codes at the
    middle coarse count, every coarse count at each tracking level, then both ends."""
    states = [(COARSE_MID, code) for code in range(TRACK_CELLS + 1)]
    for level in levels:
        states += [(count, level) for count in range(COARSE_CELLS + 1)]
    return states + [(0, 0), (COARSE_CELLS, TRACK_CELLS)]


def line_source(name, node, states, cell, segment, vdd):
    """Behavioural code line that follows the state index, low (on) while the cell is in use.

    Only the line's changes are written, as short ramps between whole indices.
    """
    values = [0 if state[segment] > cell else vdd for state in states]
    points = [(-1.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index - 0.75, values[index - 1]), (index - 0.25, values[index])]
    points.append((len(values), values[-1]))
    table = ", ".join(f"{x:g}, {y:g}" for x, y in points)
    return f"B{name} {node} 0 V = pwl(V(index), {table})"


def bias_nodeset(sim, tag, shifts=()):
    """Path of a .nodeset file with the bias's operating point alone, under the given threshold
    shifts of its own devices.

    At ff the operating points of the supply-insensitive bias under the DAC did not converge
    from ngspice's own start for several seeds, nor for the re-centre edge, and each took minutes
    of stepping before it failed. The bias alone converges at once, and its voltages as a
    nodeset only guide Newton. Each file is made on first use and kept for the run.
    """
    path = sim.folder / f"bias_nodeset_{tag}.txt"
    if not path.is_file():
        name = f"bias_op_{tag}"
        lines = ["* bias operating point", f".include {sim.corner['header']}",
                 f".include {sim.corner['netlist']}", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
                 "xbias vbp vdd vss bias", ".control", *shifts, "op", f"wrnodev {name}.txt",
                 "echo bench_done", "quit", ".endc", ".end", ""]
        try:
            sim.run(name, "\n".join(lines))
        except BenchError as error:
            # Some seeds at ff need a leak on every node to converge, which only guides here.
            if "op failed" not in str(error).lower():
                raise
            print(f"  {name}: no operating point, run again with a 1 GOhm shunt on every node",
                  flush=True)
            sim.run(name, "\n".join([*lines[:5], ".options rshunt=1e9", *lines[5:]]))

        write_nodeset(sim.folder / f"{name}.txt", path)
    return path


def write_nodeset(written, path):
    """Turn the initial conditions that wrnodev wrote into a nodeset, which a DC sweep reads."""
    found = re.findall(r"^\.ic (v\(\S+\)) = (\S+)$", written.read_text(), re.MULTILINE)
    if not any(node == "v(vbp)" for node, _ in found):
        raise BenchError(f"{written.name}: no voltage of vbp in its node voltages")
    path.write_text("".join(f".nodeset {node}={value}\n" for node, value in found))


def shunted_guess(sim, name, vring, states, shifts, nodeset):
    """Path of a .nodeset file with the first state's operating point under a 1 GOhm shunt.

    At ff a few seeds find no operating point under the 1 TOhm shunt even from the bias's own.
    A thousand times the shunt converges there, and its leak into the gate filters moves the
    currents by about 1.5 %, so it serves only as the start of the real run.
    """
    guess = f"{name}_guess"
    lines = dac_lines(sim, vring, states, f"dac {guess}", nodeset=nodeset)
    lines = [".options rshunt=1e9" if line == ".options rshunt=1e12" else line for line in lines]
    lines += [".control", *shifts, "op", f"wrnodev {guess}.txt", "echo bench_done", "quit",
              ".endc", ".end", ""]
    run_recovered(sim, guess, "\n".join(lines))
    path = sim.folder / f"{guess}_nodeset.txt"
    write_nodeset(sim.folder / f"{guess}.txt", path)
    return path


def dac_lines(sim, vring, states, title, index="0", drive=None, nodeset=None):
    """Bias and fine_dac_unary with vring held and every code line driven from one index.

    index is the value or source of the index, drive a resistance between each line's source
    and the DAC's code input, and nodeset a file of starting voltages for the operating point.
    """
    vdd = sim.corner["vdd"]
    coarse = [f"nc{k}" for k in range(COARSE_CELLS)]
    track = [f"nt{k}" for k in range(TRACK_CELLS)]
    lines = [f"* {title}", f".include {sim.corner['header']}", f".include {sim.corner['netlist']}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "xbias vbp vdd vss bias",
             f"Vring vring 0 {vring:.5f}", f"Vindex index 0 {index}",
             ".options rshunt=1e12"]
    if nodeset is not None:
        lines.append(f".include {nodeset}")
    for segment, nodes in enumerate((coarse, track)):
        for cell, node in enumerate(nodes):
            if drive is None:
                lines.append(line_source(node[1:], node, states, cell, segment, vdd))
            else:
                lines += [line_source(node[1:], f"d{node}", states, cell, segment, vdd),
                          f"R{node} d{node} {node} {drive:g}"]
    nodes = ["vring", "vbp", "vdd", "vss", *coarse, *track]
    lines += ["xdac " + " ".join(nodes[:24])]
    lines += ["+ " + " ".join(nodes[start:start + 24]) for start in range(24, len(nodes), 24)]
    lines[-1] += " fine_dac_unary"
    return lines


def run_dac(sim, name, vring, seeds, levels):
    """The nominal circuit and each seed, every state in one DC sweep, a deck a circuit.

    Each code state is a point of a DC sweep of the index, so every point starts from the last
    one. A separate op for each code began with gmin stepping every time and took 0.35 s. The
    1 TOhm shunt on every node keeps the stack nodes of a cell that turns off from leaving the
    matrix singular at ff; it leaks under 1 pA, against a 160 nA step. Each circuit has a deck
    of its own, because its nodeset is the bias's operating point under that circuit's shifts.
    """
    sigma_fin = vt_sigma()
    subcircuits = netlist_subcircuits([sim.corner["netlist"]])
    biased = block_devices(subcircuits, "bias", "xbias.")
    devices = biased + block_devices(subcircuits, "fine_dac_unary", "xdac.")
    states = dac_states(levels)
    logs = []
    for circuit in range(seeds + 1):
        shifts = threshold_shifts(devices, circuit, sigma_fin) if circuit else []
        nodeset = bias_nodeset(sim, f"s{circuit}", shifts[:len(biased)])
        title = f"dac {name} circuit {circuit}"
        control = [".control", *shifts, f"dc vindex 0 {len(states) - 1} 1",
                   "let first = i(vring)[0]", "let current = (i(vring) - first) * 1e9",
                   f"echo \"first {circuit} $&first\"", f"echo \"states {circuit} $&current\"",
                   "echo bench_done", "quit", ".endc", ".end", ""]
        deck = dac_lines(sim, vring, states, title, nodeset=nodeset) + control
        try:
            logs.append(run_recovered(sim, f"{name}_s{circuit}", "\n".join(deck)))
        except BenchError as error:
            if "op failed" not in str(error).lower():
                raise
            print(f"  {name} circuit {circuit}: no operating point from the bias's own, run again "
                  f"from one found with a 1 GOhm shunt on every node", flush=True)
            guess = shunted_guess(sim, f"{name}_s{circuit}", vring, states, shifts, nodeset)
            deck = dac_lines(sim, vring, states, title, nodeset=guess) + control
            logs.append(run_recovered(sim, f"{name}_s{circuit}_guided", "\n".join(deck)))
    log = "\n".join(logs)

    # read the currents back, in amperes from the first state
    table = np.full((seeds + 1, len(states)), np.nan)
    for circuit, values in re.findall(r'^"?states (\d+) ([^"\n]*)', log, re.MULTILINE):
        row = np.array(values.split(), dtype=float) * 1e-9
        if row.size == len(states):
            table[int(circuit)] = row
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{name}: a circuit's sweep is missing from the log")
    sweep = table[:, :TRACK_CELLS + 1]
    coarse = {}
    for number, level in enumerate(levels):
        start = TRACK_CELLS + 1 + number * (COARSE_CELLS + 1)
        coarse[level] = table[:, start:start + COARSE_CELLS + 1]
    whole = table[:, -1] - table[:, -2]
    return sweep, coarse, whole


def edge_response(time, values, edge, delays, settle=1e-9):
    """Change of a waveform at each delay after an edge, from its mean over the ns before it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise BenchError("need one value for each time point, at least three")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time points do not rise")
    if time[0] > edge - settle or time[-1] < edge + max(delays):
        raise BenchError(f"the waveform from {time[0]:.3e} to {time[-1]:.3e} s does not cover "
                         f"the edge at {edge:.3e} s and its delays")
    before = np.interp(np.linspace(edge - settle, edge - settle / 10, 64), time, values).mean()
    return [float(np.interp(edge + delay, time, values) - before) for delay in delays]


def run_edge(sim, name, vring, before, after):
    """Transient of one code edge from the DC operating point, filters charged.

    The index moves from the state before to the one after over twice EDGE_RAMP, so every line
    that changes ramps in EDGE_RAMP, centred on EDGE_TIME. The analysis starts from its own
    operating point, where the gate filters hold their DC charge. Returns the changes of the
    DAC's current and of vblf at EDGE_DELAYS.
    """
    index = f"PWL(0 0 {EDGE_TIME - EDGE_RAMP:.4e} 0 {EDGE_TIME + EDGE_RAMP:.4e} 1)"
    probes = ["i(vring)", "v(xdac.vblf)"]
    lines = dac_lines(sim, vring, [before, after], f"dac edge {name}", index, DRIVE_OHMS,
                      bias_nodeset(sim, "s0"))
    lines += [f".options reltol={EDGE_RELTOL:g}",
              f".tran 1p {EDGE_STOP:.4e} 0 {EDGE_MAX_STEP:.1e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt {' '.join(probes)}",
              "echo bench_done", "quit", ".endc", ".end", ""]
    run_recovered(sim, name, "\n".join(lines))
    data = read_run(sim, name, probes, EDGE_STOP)
    current = edge_response(data["time"], data["i(vring)"], EDGE_TIME, EDGE_DELAYS)
    line = edge_response(data["time"], data["v(xdac.vblf)"], EDGE_TIME, EDGE_DELAYS)
    return current, line


def edge_log(sim, case):
    """The text of an edge run's log, or nothing where it was never written."""
    path = sim.folder / f"dac_edge_{case}.log"
    return path.read_text().lower() if path.is_file() else ""


def recentre_levels(cells):
    """Tracking codes of the down re-centre, the middle and the up re-centre, cells apart."""
    down = (TRACK_CELLS - 2 * cells) // 2
    if down < 0:
        raise BenchError(f"a coarse cell is worth {cells} tracking cells, more than half of "
                         f"{TRACK_CELLS}")
    return down, down + cells, down + 2 * cells


def dac_bench(sim):
    """Tracking steps, span, range, re-centre jumps and code edges of fine_dac_unary."""
    # measure the conversion on the ring
    frequency, vring, pct_per_amp = ring_conversion(sim)
    print(f"dac_vring_v = {vring:.4f}")
    print(f"dac_ring_ghz = {frequency / 1e9:.5f}")
    print(f"dac_pct_per_ua = {pct_per_amp * 1e-6:.5f}")

    # find a coarse cell's worth in tracking cells on the nominal circuit
    sweep, coarse, _ = run_dac(sim, "dac_nominal", vring, 0, [0])
    track_cell = (sweep[0, -1] - sweep[0, 0]) / TRACK_CELLS
    coarse_cell = (coarse[0][0, -1] - coarse[0][0, 0]) / COARSE_CELLS
    cells = int(round(coarse_cell / track_cell))
    levels = recentre_levels(cells)
    print(f"coarse cell {coarse_cell * 1e6:.3f} uA, tracking cell {track_cell * 1e9:.1f} nA, "
          f"{coarse_cell / track_cell:.2f} tracking cells; re-centres at codes {levels[0]} "
          f"and {levels[2]}", flush=True)
    print(f"dac_recentre_cells = {cells}")

    # run the nominal circuit and every seed
    sweep, coarse, whole = run_dac(sim, "dac_seeds", vring, SEEDS, levels)
    steps = step_figures(sweep[0], sweep[1:])
    print(f"smallest step at code {steps['worst_low_code']}, largest at code "
          f"{steps['worst_high_code']}", flush=True)
    step_pct = steps["step"] * pct_per_amp
    spans = (sweep[:, -1] - sweep[:, 0]) * pct_per_amp / 2
    ranges = whole * pct_per_amp

    # jumps up at the top level and down at the bottom level, for every coarse cell
    jumps = recentre_jumps(coarse, levels)
    jump_pct = jump_figure(jumps[0], jumps[1:]) * pct_per_amp
    print(f"nominal jumps {jumps[0].min() * pct_per_amp:+.4f} to "
          f"{jumps[0].max() * pct_per_amp:+.4f} %", flush=True)

    # print the figures
    print(f"dac_track_step_nominal_pct = {step_pct:.5f}")
    print(f"dac_track_step_min_ratio = {steps['min_ratio']:.4f}")
    print(f"dac_track_step_max_ratio = {steps['max_ratio']:.4f}")
    print(f"dac_track_span_pct = {spans[0]:.4f}")
    print(f"dac_fine_range_pct = {ranges[0]:.3f}")
    print(f"dac_recentre_jump_pct = {jump_pct:.5f}")
    print(f"dac_track_gain_sigma_pct = {steps['gain_sigma'] * 100:.2f}")
    print(f"dac_track_step_own_min_ratio = {steps['own_min_ratio']:.4f}")
    print(f"dac_track_step_own_max_ratio = {steps['own_max_ratio']:.4f}")
    print(f"dac_track_span_seed_min_pct = {spans[1:].min():.4f}")
    print(f"dac_fine_range_seed_min_pct = {ranges[1:].min():.3f}")

    # run one tracking step and one re-centre up with the filters in place
    _, middle, up = levels
    static_step = sweep[0, middle + 1] - sweep[0, middle]
    static_recentre = coarse[middle][0, COARSE_MID + 1] - coarse[up][0, COARSE_MID]
    if not static_step > 0:
        raise BenchError(f"the nominal step at code {middle} does not add current")
    cases = {"step": ((COARSE_MID, middle), (COARSE_MID, middle + 1)),
             "recentre": ((COARSE_MID, up), (COARSE_MID + 1, middle))}
    delays = [f"{delay * 1e9:g}ns".replace(".", "p") for delay in EDGE_DELAYS]
    for case, (before, after) in cases.items():
        try:
            current, line = run_edge(sim, f"dac_edge_{case}", vring, before, after)
        except BenchError as error:
            # At ff the supply-insensitive bias leaves the edge's operating point without a
            # solution from every start tried, while the DC sweeps converge from point to point.
            # The edge figures have no row, so the bench goes on and says so.
            if "op failed" not in str(error).lower() and "op failed" not in edge_log(sim, case):
                raise
            print(f"{case} edge: not run, its operating point did not converge ({error})",
                  flush=True)
            print(f"dac_{case}_transient_run = 0")
            continue
        print(f"dac_{case}_transient_run = 1")
        print(f"{case} edge from {before} to {after}: current "
              + ", ".join(f"{change * 1e9:+.1f} nA" for change in current)
              + ", vblf " + ", ".join(f"{change * 1e6:+.1f} uV" for change in line)
              + " at " + " and ".join(delays), flush=True)
        for delay, change in zip(delays, current):
            print(f"dac_{case}_transient_ratio_{delay} = {change / static_step:.4f}")
        if case == "step" and not current[0] > 0:
            print("the step edge moves the current the wrong way within one reference cycle",
                  flush=True)
    print(f"dac_recentre_static_ratio = {static_recentre / static_step:.4f}")
    edge_seconds = sum(sim.seconds.get(f"dac_edge_{case}", 0.0) for case in cases)
    print(f"dac_edge_seconds = {edge_seconds:.1f}")
    print(f"dac_seconds = {sum(sim.seconds.values()):.1f}")
