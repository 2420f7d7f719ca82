"""Quarter-mode spur bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import phase_response
from mismatch import block_devices, mismatch_figure, netlist_subcircuits, seed_runs, vt_sigma
from simulator import FINE_TOP, REF_HZ, ROOT, BenchError, Simulator, read_run

sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402


# Pulse path under mismatch: quarter mode, nominal trim 10, one reference pulse a seed
SEEDS = 30
PULSE_STOP = 0.65e-9
PULSE_STEP = 2e-12
PULSE_PROBES = ["v(vdd)", "v(g0)", "v(g3)"]
QUARTER_PAIRS = (0, 3)


def pulse_circuit(vdd):
    """pulse_gen and phase_sel driven through kit inverters and loaded by the switch gates.

    The reference falls at 0.25 ns, which loads inj_gate into the retiming flip-flop, and rises
    at 0.5 ns for the one pulse.
    """
    lines = ["* supply ramp, because the fast corner finds no operating point with it up",
             "Vsup vdd 0 PWL(0 0 0.2n {vdd})", "Vmid mid 0 0.25", "Vlow low 0 0",
             f"Vhigh high 0 {vdd}",
             "Vref_src ref_src 0 PULSE(0 {vdd} 0.25n 20p 20p 0.23n 2.5n)",
             "Xref_drv 0 vdd ref_src ref INVx1_ASAP7_75t_R",
             "Xgate_drv 0 vdd low inj_gate INVx1_ASAP7_75t_R",
             "Xpw0_drv 0 vdd high pw0 INVx1_ASAP7_75t_R",
             "Xpw1_drv 0 vdd low pw1 INVx1_ASAP7_75t_R"]
    lines += [f"Xen{k}_drv 0 vdd {'low' if k in QUARTER_PAIRS else 'high'} en{k} INVx1_ASAP7_75t_R"
              for k in range(6)]
    lines += ["Xgen ref inj_gate pw0 pw1 pulse vdd 0 pulse_gen",
              "Xsel pulse en0 en1 en2 en3 en4 en5 g0 g1 g2 g3 g4 g5 strobe vdd 0 phase_sel"]
    lines += [f"Nsw{k} mid g{k} mid 0 nmos_lvt nfin=8" for k in range(6)]
    lines += [f"Cg{k} g{k} 0 {{cwire}}" for k in range(6)]
    lines += [f"Nsmp{k} 0 strobe 0 0 nmos_lvt nfin=4" for k in range(6)]
    lines += ["Cstrobe strobe 0 {cwire}"]
    return lines


def pulse_edges(data):
    """Rising and falling edges of the one pulse on g0 and on g3, in seconds."""
    t = data["time"]
    level = float(np.max(data["v(vdd)"])) / 2
    found = {}
    for gate in ("g0", "g3"):
        rises = measure.crossings(t, data[f"v({gate})"], level, "rise")
        falls = measure.crossings(t, data[f"v({gate})"], level, "fall")
        rises, falls = rises[rises > 0.3e-9], falls[falls > 0.3e-9]
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise BenchError(f"{gate}: {rises.size} rising and {falls.size} falling edges "
                             "where one pulse was expected")
        found[gate] = (rises[0], falls[0])
    return found


def pulse_skews(sim):
    """A-to-B skew of the pulse centres at the switch gates, for every seed and the nominal
    circuit, and every seed's A and B widths."""
    sigma_fin = vt_sigma()
    vdd = sim.corner["vdd"]
    subcircuits = netlist_subcircuits([sim.corner["netlist"]])
    devices = block_devices(subcircuits, "pulse_gen", "xgen.") \
        + block_devices(subcircuits, "phase_sel", "xsel.") + [(f"nsw{k}", 8) for k in range(6)]
    lines = ["* spur bench: pulse path under mismatch", f".include {sim.corner['header']}",
             f".include {sim.corner['netlist']}", *pulse_circuit(vdd), ".control",
             "option klu", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(PULSE_PROBES)]
    lines += seed_runs(devices, SEEDS, sigma_fin, f"tran 1p {PULSE_STOP:.4e} 0 {PULSE_STEP:.1e}",
                       "pulse", PULSE_PROBES)
    lines += ["echo bench_done", "quit", ".endc", ".end", ""]
    sim.run("pulse_seeds", "\n".join(lines))

    # measure every seed's pulse centres
    skews, widths = [], []
    for seed in range(SEEDS + 1):
        data = read_run(sim, f"pulse_s{seed}", PULSE_PROBES, PULSE_STOP)
        edges = pulse_edges(data)
        centres = {gate: sum(pair) / 2 for gate, pair in edges.items()}
        skews.append((centres["g3"] - centres["g0"]) * 1e12)
        widths.append([(edges[gate][1] - edges[gate][0]) * 1e12 for gate in ("g0", "g3")])
        label = "nominal" if seed == 0 else f"seed {seed}"
        print(f"  pulse {label}: B - A {skews[-1]:+.3f} ps, widths {widths[-1][0]:.2f} and "
              f"{widths[-1][1]:.2f} ps", flush=True)
    return np.array(skews[1:]), skews[0], np.array(widths[1:])


# Ring under mismatch: the ring with its pair loads at the 29/4 codes, one nominal settling run,
# then every seed from the settled state for four ring cycles
RING_SETTLE = 2.5e-9
RING_CYCLES = 4
RING_LEAD = 30e-12
RING_STEP = 6e-12

# A seed's own ring runs up to several percent away from the nominal period, so each run goes
# on for this share of a cycle more.
RING_SPARE = 0.6
SETTLE_STEP = 3e-12
FINE_STEP = 48
PAIR_PROBES = [f"v(xring.p{k})" for k in range(12)]


def ring_circuit(band, fine, ramp):
    """The ring as the ring bench builds it, static codes (fine is active low at the DAC)."""
    supply = "PWL(0 0 100p {vdd})" if ramp else "{vdd}"
    band_nodes = ["high" if (band >> k) & 1 else "off" for k in range(6)]
    fine_nodes = [f"fn{k}" for k in range(10)]
    lines = [f".include {ROOT / 'spice/ring.sp'}", f"Vdd vdd 0 {supply}", "Vss vss 0 0",
             "Vhigh high 0 {vdd}", "Voff off 0 0"]
    lines += [f"Vfn{k} fn{k} 0 {{vdd*{1 - ((fine >> k) & 1)}}}" for k in range(10)]
    lines += ["xring " + " ".join(band_nodes + fine_nodes) + " off off off off off off off"
              " q0 q1 q2 q3 q4 q5 tap vdd vss ring",
              "* tap 0 carries the divider and clock mux inputs",
              "Ctap tap vss {1.5f*cscale}"]
    return lines


def fine_sources(fine):
    """alter lines that set the fine code sources to another code."""
    return [f"alter vfn{k} dc = {0 if (fine >> k) & 1 else '$&supply'}" for k in range(10)]


def ring_start_ic():
    """Pair 0 apart and the rest near mid swing, as the ring bench starts, so it runs at once."""
    values = (0.3, 0.25, 0.15, 0.05, 0.05, 0.15, 0.0, 0.05, 0.15, 0.25, 0.25, 0.15)
    return ".ic " + " ".join(f"v(xring.p{k})={value}" for k, value in enumerate(values))


def raw_names(path):
    """Vector names in the header of a binary rawfile."""
    header = Path(path).read_bytes().split(b"Binary:\n", 1)[0].decode(errors="replace")
    lines = header.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith("variables:")), None)
    if start is None:
        raise BenchError(f"{path}: no variable list")
    return [line.split()[1] for line in lines[start + 1:] if len(line.split()) >= 3]


def ring_settle(sim, band, fine):
    """Settled nominal ring: the .ic of its state just before a pair-0 rising crossing, its
    period there, and the relative frequency change of the fine code about fine."""
    header = [f"* spur bench: ring settling at band {band}, fine {fine}",
              f".include {sim.corner['header']}", f".include {sim.corner['netlist']}",
              *ring_circuit(band, fine, ramp=True), ring_start_ic()]
    control = [".control", "set filetype=binary",
               f"tran 1p {RING_SETTLE:.4e} 0 {SETTLE_STEP:.1e} uic",
               "write ring_settle.raw", "let supply = v(vdd)[length(v(vdd)) - 1]",
               *fine_sources(fine + FINE_STEP),
               f"tran 1p {RING_SETTLE:.4e} 0 {SETTLE_STEP:.1e} uic",
               "write ring_fine.raw v(xring.p0) v(xring.p6)",
               "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run("ring_settle", "\n".join(header + control))

    # read both runs
    names = raw_names(sim.folder / "ring_settle.raw")
    state = deck.read_raw(sim.folder / "ring_settle.raw", names[1:], RING_SETTLE)
    moved = deck.read_raw(sim.folder / "ring_fine.raw", ["v(xring.p0)", "v(xring.p6)"],
                          RING_SETTLE)
    crossings = []
    for data in (state, moved):
        rising = measure.diff_crossings(data["time"], data["v(xring.p0)"], data["v(xring.p6)"],
                                        "rise")
        crossings.append(rising[rising > RING_SETTLE / 2])
        if crossings[-1].size < 3:
            raise BenchError("ring settling run: the ring did not oscillate")
    periods = [float(np.mean(np.diff(rising))) for rising in crossings]
    gain = (periods[0] / periods[1] - 1) / FINE_STEP

    # take the state just before the last pair-0 rising crossing
    index = int(np.searchsorted(state["time"], crossings[0][-1] - RING_LEAD)) - 1
    values = [f"{name}={state[name][index]:.6f}" for name in names[1:]
              if name.startswith("v(") and "#" not in name]
    print(f"  ring settled: period {periods[0] * 1e12:.2f} ps, fine gain "
          f"{gain * 1e6:.1f} ppm a code, state {len(values)} nodes at "
          f"{state['time'][index] * 1e9:.4f} ns", flush=True)
    return ".ic " + "\n+ ".join(values), periods[0], gain


def pair_departures(t, pairs, cycles):
    """Departure of every pair's crossing from its ideal 30-degree slot, in seconds.

    pairs: six (positive, negative) waveforms. Cycle c runs from pair 0's rising crossing c to
    the next one, pair k's slot lies k/12 of that cycle later, and its falling slot half a
    cycle after that. Returns (6, 2) departures (rising, falling) averaged over the cycles.
    """
    if len(pairs) != 6:
        raise ValueError(f"need six pairs, got {len(pairs)}")
    rising0 = measure.diff_crossings(t, *pairs[0], "rise")
    if rising0.size < cycles + 1:
        raise ValueError(f"{rising0.size} pair-0 rising crossings for {cycles} cycles")
    starts, periods = rising0[:cycles], np.diff(rising0[:cycles + 1])
    result = np.zeros((6, 2))
    for k, (positive, negative) in enumerate(pairs):
        for column, direction in enumerate(("rise", "fall")):
            times = measure.diff_crossings(t, positive, negative, direction)
            slots = starts + (k / 12 + column / 2) * periods
            departures = []
            for slot, period in zip(slots, periods):
                near = times[np.abs(times - slot) < period / 24]
                if near.size != 1:
                    raise ValueError(f"pair {k} {direction}: {near.size} crossings within 15 "
                                     f"degrees of its slot at {slot:.4e} s")
                departures.append(near[0] - slot)
            result[k, column] = np.mean(departures)
    return result


def ring_seeds(sim, band, fine):
    """Pair crossing departures of the nominal ring and of every seed, each from the settled
    nominal state, in ps. Returns the seeds' (seeds, 6, 2) departures, the nominal ones and the
    fine gain."""
    start, period, gain = ring_settle(sim, band, fine)
    stop = RING_LEAD + (RING_CYCLES + RING_SPARE) * period
    subcircuits = netlist_subcircuits([sim.corner["netlist"], ROOT / "spice/ring.sp"])
    devices = block_devices(subcircuits, "ring", "xring.")
    lines = [f"* spur bench: ring under mismatch, band {band}, fine {fine}",
             f".include {sim.corner['header']}", f".include {sim.corner['netlist']}",
             *ring_circuit(band, fine, ramp=False), start, ".control", "set wr_singlescale",
             "set wr_vecnames", "save " + " ".join(PAIR_PROBES)]
    sigma_fin = vt_sigma()
    lines += seed_runs(devices, SEEDS, sigma_fin, f"tran 1p {stop:.6e} 0 {RING_STEP:.1e}", "ring",
                       PAIR_PROBES)
    lines += ["echo bench_done", "quit", ".endc", ".end", ""]
    sim.run("ring_seeds", "\n".join(lines))

    # measure every seed over its first four cycles
    found = []
    for seed in range(SEEDS + 1):
        data = read_run(sim, f"ring_s{seed}", PAIR_PROBES, stop)
        pairs = [(data[f"v(xring.p{k})"], data[f"v(xring.p{k + 6})"]) for k in range(6)]
        try:
            departures = pair_departures(data["time"], pairs, RING_CYCLES) * 1e12
        except ValueError as error:
            raise BenchError(f"ring seed {seed}: {error}") from None
        found.append(departures)
        label = "nominal" if seed == 0 else f"seed {seed}"
        print(f"  ring {label}: largest departure {np.max(np.abs(departures)):.3f} ps, B rising "
              f"{departures[3, 0]:+.3f} ps, B falling {departures[3, 1]:+.3f} ps", flush=True)
    return np.array(found[1:]), found[0], gain


def spur_levels(phase, pattern=4):
    """Sideband levels in dBc at every multiple of f_ref/pattern below f_ref.

    phase: output phase in radians, taken at the same instant of every reference cycle over
    whole patterns. Between pulses the output keeps its phase, so each value is held over its
    cycle, and harmonic m of that held wave is the pattern's DFT term weighted by sinc(m/pattern).
    A straight line through the pattern means is removed first, so a slow drift does not leak
    into the spur bins. Returns {m: dBc}, the level of one sideband at m*f_ref/pattern.
    """
    values = np.asarray(phase, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("phase must be a list of finite numbers, one a reference cycle")
    if int(pattern) != pattern or pattern < 2:
        raise ValueError(f"pattern of {pattern} cycles")
    pattern = int(pattern)
    if values.size < 2 * pattern or values.size % pattern:
        raise ValueError(f"{values.size} cycles are not two or more whole patterns of {pattern}")

    # remove the drift, then fold onto one pattern
    blocks = values.reshape(-1, pattern)
    centres = np.arange(blocks.shape[0]) * pattern + (pattern - 1) / 2
    slope, intercept = np.polyfit(centres, blocks.mean(axis=1), 1)
    folded = (values - slope * np.arange(values.size) - intercept).reshape(-1, pattern).mean(axis=0)

    # weight each harmonic of the held wave
    terms = np.fft.fft(folded) / pattern
    levels = {}
    for m in range(1, pattern):
        amplitude = abs(terms[m]) * abs(np.sinc(m / pattern))
        levels[m] = 20 * math.log10(max(amplitude, 1e-15))
    return levels


# Model in quarter mode at 29/4: settle from lock, then whole four-cycle patterns
RATIO = 29
PATTERN = 4
MODEL_SETTLE = 200
MODEL_WINDOW = 128

# The spur runs take a 10 ps step ceiling. At typical, with 2 ps on B's pulses, the 200 MHz
# spur moved by 0.04 dB against a run at 3 ps.
MODEL_STEP = 10e-12

def first_gated(table, inject_at):
    """Index of the first pulse that the injection gate lets through."""
    first = deck.START + table["timing"]["pulse_centre"]
    return math.ceil((inject_at - first) / deck.REF_PERIOD)


def cycle_errors(count, first, error, crossing):
    """Timing error of each pulse: error on the cycles where B decides, none where A does.

    The first gated pulse meets crossing (0 A rising, 1 B rising, 2 A falling, 3 B falling),
    and with N mod 4 = 1 every later pulse meets the next one, so B decides on every other cycle.
    """
    return [error if n >= first and (crossing + n - first) % 2 else 0.0 for n in range(count)]


def decoded_crossings(data, cycles):
    """Crossing that the logic decoded for each pulse, -1 where its snapshot was not valid."""
    read = deck.START + (np.asarray(cycles) + 1) * deck.REF_PERIOD + deck.REF_PERIOD / 4
    valid = np.interp(read, data["time"], data["v(valid)"]) > 0.5
    crossing = np.rint(2 * np.interp(read, data["time"], data["v(cross1)"])
                       + np.interp(read, data["time"], data["v(cross0)"])).astype(int)
    return np.where(valid, crossing, -1)


def model_spur(sim, table, decision_ps, pull, pulse_error, strobe_error, name):
    """The model locked at 29/4 with A and B skewed; returns the spur levels.

    The run starts with a crossing at the decision instant and the fine code that the pull
    there (cycles a pulse) brings to the ratio.
    """
    inject = deck.START + 2 * deck.REF_PERIOD
    first = first_gated(table, inject)
    cycles = MODEL_SETTLE + MODEL_WINDOW + 2
    free = (RATIO / PATTERN - pull) * REF_HZ
    code = int(round(table["fine"] + (free / table["f0"] - 1) / table["fine_gain"]))
    if not 0 <= code <= FINE_TOP:
        raise BenchError(f"the model needs fine code {code} for {free / 1e9:.5f} GHz")
    start = (-decision_ps * 1e-12 * table["f0"]) % 1.0
    run = {"logic": "track", "ratio": RATIO, "band": table["band"], "inject_at": inject,
           "fine_init": code, "phase0": deck.phase_zero(table, inject, start),
           "max_step": MODEL_STEP}

    # read the crossing that the first gated pulse meets
    # The logic starts from code 512 until it loads its initial code, so the start phase does
    # not fix the crossing. The timing errors only begin after that pulse, so a short run of the
    # same start meets the same one.
    _, _, data = deck.run_loop(sim, table, dict(run, name=f"{name}_capture", cycles=first + 4))
    seen = decoded_crossings(data, [first + 1])[0]
    if seen < 0:
        raise BenchError(f"{name}: no valid snapshot on the pulse after the first gated one")
    crossing = (seen - 1) % 4

    # run with the errors on B's cycles
    run.update(name=name, cycles=cycles,
               pulse_offsets=cycle_errors(cycles + 1, first, pulse_error, crossing),
               strobe_offsets=cycle_errors(cycles + 1, first, strobe_error, crossing))
    edges, ref_edges, data = deck.run_loop(sim, table, run)

    # check that B decides on the skewed cycles, every snapshot valid
    window = np.arange(MODEL_SETTLE, MODEL_SETTLE + MODEL_WINDOW)
    found = decoded_crossings(data, window)
    if np.any(found < 0):
        raise BenchError(f"{name}: {np.count_nonzero(found < 0)} invalid snapshots in the window")
    if np.any(found != (crossing + window - first) % 4):
        raise BenchError(f"{name}: the crossings met do not step B, A, B, A with the skewed "
                         "cycles on B")

    # take the output phase at every reference edge of the window
    phase = np.interp(ref_edges[window], data["time"], data["v(ph)"])
    phase = 2 * math.pi * (phase - RATIO / PATTERN * window)
    levels = spur_levels(phase, PATTERN)
    error = measure.freq_error_ppm(edges, ref_edges, RATIO, PATTERN, MODEL_WINDOW,
                                   ref_edges[MODEL_SETTLE])
    print(f"  {name}: fine code {code}, {error:+.3f} ppm, spurs "
          + ", ".join(f"{m * REF_HZ / PATTERN / 1e6:.0f} MHz {level:.1f} dBc"
                      for m, level in levels.items())
          + f", {sim.seconds[name]:.0f} s", flush=True)
    return levels


def response_null(series, period_ps, near, level):
    """Crossing position (ps after the pulse centre) where the fitted shift rises through level,
    the one nearest near."""
    span = period_ps / 4
    grid = near + np.linspace(-span / 2, span / 2, 721)
    shift = fit.fourier_eval(series, (-4 * grid / period_ps) % 1.0) * period_ps - level
    index = np.flatnonzero((shift[:-1] < 0) & (shift[1:] >= 0))
    if index.size == 0:
        raise BenchError(f"the fitted quarter response never rises through {level:+.2f} ps")
    zeros = grid[index] - shift[index] * (grid[index + 1] - grid[index]) \
        / (shift[index + 1] - shift[index])
    return float(zeros[np.argmin(np.abs(zeros - near))])


# Quarter response: one run of five pulses aimed at the decision instant and at both sides of
# the lock region
RESPONSE_LEAD = 2.45e-9
AIM_OFFSETS = (-20.0, -5.0, 0.0, 5.0, 20.0)

# Aiming data at each corner: the free-running period and the crossing that a first pulse at the
# lead meets at the preset codes, the decision instant, and the quarter response (crossing ps after
# the pulse centre, shift ps), all from a ten-pulse run of the loop bench's phase response with
# the same lead and codes while this bench was written. They only place the pulses, and every
# figure comes from where the pulses of this bench's own run land.
AIM = {
    "tt_0p70v_25c": {
        "period": 345.037, "first": 18.1, "decision": -2.9,
        "curve": [(-42.5, -16.3), (-31.7, -19.7), (-25.6, -20.8), (-18.9, -20.3), (-6.3, -14.3),
                  (0.4, -10.2), (10.0, -5.4), (18.1, -3.0), (34.8, -8.3)]},
    "ss_0p665v_125c": {
        "period": 345.270, "first": -41.4, "decision": -0.6,
        "curve": [(-41.4, -13.0), (-22.2, -16.3), (-16.7, -15.3), (-10.8, -13.2), (-4.0, -10.2),
                  (2.8, -7.9), (10.1, -3.9), (21.4, -1.8), (31.3, -3.9), (37.5, -8.0)]},
    "ff_0p735v_m40c": {
        "period": 345.247, "first": 20.4, "decision": -0.5,
        "curve": [(-29.6, -19.2), (-23.8, -20.1), (-17.2, -19.3), (-14.1, -18.3), (-3.6, -12.2),
                  (2.6, -8.3), (12.4, -3.6), (20.4, -2.0), (28.3, -3.2), (36.3, -9.0)]},
}


def quarter_response(sim, band, fine):
    """The phase response of A and B fired together, five pulses in one run.

    The ring runs free until the first pulse, so moving that pulse later by a delay meets the
    crossing that much earlier, and the first pulse is aimed like the rest.
    """
    corner = sim.corner["corner"]
    if corner not in AIM:
        raise BenchError(f"no aiming data for {corner}")
    aim = AIM[corner]
    period = aim["period"] * 1e-12
    x, shift = np.array(aim["curve"]).T
    span = phase_response.span_of(QUARTER_PAIRS, period) * 1e12
    targets = aim["decision"] + np.array(AIM_OFFSETS)
    first_delay = (aim["first"] - targets[0]) % span
    delays = phase_response.schedule(targets[0], targets, x, shift, span)
    edges = phase_response.reference_edges(period, first_delay * 1e-12, delays * 1e-12,
                                           RESPONSE_LEAD)
    start = RESPONSE_LEAD - (phase_response.FIRST_EDGE - phase_response.START_FIT)
    print("quarter response: pulses aimed at " + " ".join(f"{target:+.1f}" for target in targets)
          + " ps", flush=True)
    result = phase_response.measured_run(sim, f"phase_ab_b{band}_f{fine}", band, fine,
                                         QUARTER_PAIRS, period, edges, start)
    missed = phase_response.wrap(result["crossing_ps"] - targets, result["span_ps"])
    print(f"quarter response: pulses landed up to {np.max(np.abs(missed)):.1f} ps from their "
          "targets", flush=True)
    phase_response.print_table(result)
    return result


def spur_bench(sim):
    """Pulse and ring mismatch on transistors, the quarter response, then the model's spur."""
    band, fine = loop.preset(sim)

    # Run the pulse path, the ring seeds and the quarter response side by side, because none
    # needs another's result and each is one ngspice run of one thread.
    with ThreadPoolExecutor(max_workers=3) as pool:
        pulses = pool.submit(pulse_skews, sim)
        seeds = pool.submit(ring_seeds, sim, band, fine)
        quarter = pool.submit(quarter_response, sim, band, fine)
        (skews, nominal_skew, widths), (departures, nominal_departures, gain) = \
            pulses.result(), seeds.result()
        response = quarter.result()

    # skew of the pulse path under mismatch
    pulse_skew = mismatch_figure(skews)

    # pair spacing under mismatch
    pair_figures = np.array([[mismatch_figure(departures[:, k, column]) for column in range(2)]
                             for k in range(6)])
    pair_figures[0, 0] = 0.0
    pair_skew = float(np.max(pair_figures))

    # quarter response, fitted, and the model's series matched to it at the decision instant
    series, figures = loop.quarter_fit(response)
    period = response["period"]
    period_ps = period * 1e12
    where = (-4 * figures["decision_ps"] / period_ps) % 1.0
    pulse_width = float(np.mean(response["width_ps"])) * 1e-12
    try:
        matched, harmonic = fit.matched_series(
            series, pulse_width, deck.PULSE_EDGE, period, where,
            (-4 * np.asarray(response["crossing_ps"]) / period_ps) % 1.0,
            np.asarray(response["shift_ps"]) / period_ps)
    except ValueError as error:
        raise BenchError(str(error)) from error
    plain_beta = fit.rate_form_beta(series, pulse_width, deck.PULSE_EDGE, period, where)
    model_beta = fit.rate_form_beta(matched, pulse_width, deck.PULSE_EDGE, period, where)
    table = loop.quarter_model(sim, band, fine, 1 / period, gain, 0.0, response, matched, figures)

    # place the null midway up the rising branch
    level = (float(np.min(response["shift_ps"])) + float(np.max(response["shift_ps"]))) / 2
    null = response_null(series, period_ps, figures["decision_ps"], level)
    strobe_offset = figures["decision_ps"] - null
    print(f"quarter response: null {null:+.2f} ps (shift {level:+.2f} ps), decision "
          f"{figures['decision_ps']:+.2f} ps, beta {figures['beta']:.3f}, the model's rate form "
          f"{plain_beta:.3f} before matching and {model_beta:.3f} after (harmonic {harmonic})",
          flush=True)

    # run the model with both signs of the pair skew against the pulse skew
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    deck.compile_ring(folder)
    pull = float(fit.fourier_eval(series, where))
    levels = {}
    for sign, name in ((1, "spur_same"), (-1, "spur_opposite")):
        found = model_spur(model_sim, table, figures["decision_ps"], pull,
                           (pulse_skew + sign * pair_skew) * 1e-12, sign * pair_skew * 1e-12, name)
        for m, level_dbc in found.items():
            levels[m] = max(levels.get(m, -math.inf), level_dbc)

    # print the figures
    print(f"pulse_skew_ps = {pulse_skew:.4f}")
    print(f"pulse_skew_sigma_ps = {np.std(skews, ddof=1):.4f}")
    print(f"pulse_skew_nominal_ps = {nominal_skew:.4f}")
    print(f"pulse_width_ps = {np.mean(widths):.3f}")
    print(f"pulse_width_difference_ps = {mismatch_figure(widths[:, 1] - widths[:, 0]):.4f}")
    print(f"pair_skew_ps = {pair_skew:.4f}")
    print(f"pair_b_skew_ps = {float(np.max(pair_figures[3])):.4f}")
    print(f"pair_skew_nominal_ps = {float(np.max(np.abs(nominal_departures))):.4f}")
    print(f"fine_lsb_ppm = {gain * 1e6:.2f}")
    print(f"beta_quarter = {figures['beta']:.4f}")
    print(f"beta_model = {model_beta:.4f}")
    print(f"pull_pct = {figures['pull_pct']:.4f}")
    print(f"decision_ps = {figures['decision_ps']:.3f}")
    print(f"null_ps = {null:.3f}")
    print(f"strobe_offset_ps = {strobe_offset:.3f}")
    for m, level_dbc in levels.items():
        print(f"spur_{round(m * REF_HZ / PATTERN / 1e6)}mhz_dbc = {level_dbc:.2f}")
    print(f"spur_dbc = {max(levels.values()):.2f}")
    print(f"bench_s = {sum(sim.seconds.values()) + sum(model_sim.seconds.values()):.0f}")
