"""Quarter-mode spur bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import phase_response
from mismatch import block_devices, mismatch_figure, netlist_subcircuits, seed_runs, vt_sigma
from simulator import FINE_TOP, REF_HZ, ROOT, BenchError, Simulator, feed_precharge, read_run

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
    return "\n".join([".ic " + " ".join(f"v(xring.p{k})={value}" for k, value in enumerate(values)),
                      *feed_precharge("xring.vbp", "xring.xdac")])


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


# Model in quarter mode at 29/4: settle from lock, then whole four-cycle patterns. The timing
# errors begin once capture is over and the pulses are routed, so that the run that reads the
# crossing met there and the measured run acquire alike.
RATIO = 29
PATTERN = 4
MODEL_SETTLE = 200
MODEL_WINDOW = 128
SKEW_START = 40
SETTLED_CHECK = 8

# The spur runs take a 10 ps step ceiling. At typical, with 2 ps on B's pulses, the 200 MHz
# spur moved by 0.04 dB against a run at 3 ps.
MODEL_STEP = 10e-12


def cycle_errors(count, first, error, crossing):
    """Timing error of each pulse from pulse first on: error on the cycles where B decides, none
    where A does.

    Pulse first meets crossing (0 A rising, 1 B rising, 2 A falling, 3 B falling), and with
    N mod 4 = 1 every later pulse meets the next one, so B decides on every other cycle.
    """
    return [error if n >= first and (crossing + n - first) % 2 else 0.0 for n in range(count)]


def decoded_crossings(data, cycles):
    """Crossing that the logic decoded for each pulse, -1 where its snapshot was not valid."""
    read = deck.START + (np.asarray(cycles) + 1) * deck.REF_PERIOD + deck.REF_PERIOD / 4
    valid = np.interp(read, data["time"], data["v(valid)"]) > 0.5
    crossing = np.rint(2 * np.interp(read, data["time"], data["v(cross1)"])
                       + np.interp(read, data["time"], data["v(cross0)"])).astype(int)
    return np.where(valid, crossing, -1)


def misrouted_pulses(data, table, cycles, crossings):
    """Pulses that went to both pairs, and those that went to no pair or to the pair whose
    crossing they did not meet (A meets crossings 0 and 2, B meets 1 and 3)."""
    centres = deck.START + table["timing"]["pulse_centre"] + np.asarray(cycles) * deck.REF_PERIOD
    on_a = np.interp(centres, data["time"], data["v(en0)"]) > 0.5
    on_b = np.interp(centres, data["time"], data["v(en3)"]) > 0.5
    wrong = (on_a == on_b) | (on_a != (np.asarray(crossings) % 2 == 0))
    both = on_a & on_b
    return int(np.count_nonzero(both)), int(np.count_nonzero(wrong & ~both))


def model_spur(sim, table, decision_ps, pull, pulse_error, strobe_error, name):
    """The model locked at 29/4 with A and B skewed; returns the sideband levels at every
    output edge of the window, keyed by offset in Hz, and the pull that the settled code gives.

    The run starts with a crossing at the decision instant and the fine code that the pull
    there (cycles a pulse) brings to the ratio.
    """
    inject = deck.START + 2 * deck.REF_PERIOD
    cycles = MODEL_SETTLE + MODEL_WINDOW + 2
    free = (RATIO / PATTERN - pull) * REF_HZ
    code = int(round(table["fine"] + (free / table["f0"] - 1) / table["fine_gain"]))
    if not 0 <= code <= FINE_TOP:
        raise BenchError(f"the model needs fine code {code} for {free / 1e9:.5f} GHz")
    start = (-decision_ps * 1e-12 * table["f0"]) % 1.0
    run = {"logic": "track", "ratio": RATIO, "band": table["band"], "inject_at": inject,
           "fine_init": code, "phase0": deck.phase_zero(table, inject, start),
           "max_step": MODEL_STEP}

    # read the crossing that the first skewed pulse meets
    # The ring can slip a crossing while it acquires, so the start phase does not fix it. The
    # run without errors is the measured run up to that pulse, its pulses written alike.
    still = [0.0] * (SKEW_START + 3)
    _, _, data = deck.run_loop(sim, table, dict(run, name=f"{name}_capture", cycles=SKEW_START + 2,
                                                pulse_offsets=still, strobe_offsets=still))
    seen = decoded_crossings(data, np.arange(SKEW_START - SETTLED_CHECK, SKEW_START))
    if np.any(seen < 0) or np.any((np.diff(seen) - 1) % 4):
        raise BenchError(f"{name}: the crossings before pulse {SKEW_START} do not step once a "
                         "cycle (" + " ".join(str(value) for value in seen) + ")")
    crossing = (seen[-1] + 1) % 4

    # run with the errors on B's cycles
    run.update(name=name, cycles=cycles,
               pulse_offsets=cycle_errors(cycles + 1, SKEW_START, pulse_error, crossing),
               strobe_offsets=cycle_errors(cycles + 1, SKEW_START, strobe_error, crossing))
    edges, ref_edges, data = deck.run_loop(sim, table, run)

    # check that B decides on the skewed cycles, every snapshot valid
    window = np.arange(MODEL_SETTLE, MODEL_SETTLE + MODEL_WINDOW)
    found = decoded_crossings(data, window)
    if np.any(found < 0):
        raise BenchError(f"{name}: {np.count_nonzero(found < 0)} invalid snapshots in the window")
    if np.any(found != (crossing + window - SKEW_START) % 4):
        raise BenchError(f"{name}: the crossings met do not step B, A, B, A with the skewed "
                         "cycles on B")

    # check that every pulse of the window went to the one pair that decides
    both, wrong = misrouted_pulses(data, table, window, found)
    if both or wrong:
        raise BenchError(f"{name}: of {window.size} pulses in the window, {both} went to both "
                         f"pairs and {wrong} to no pair or the other one")

    # measure at every output edge of the window
    bounds = ref_edges[MODEL_SETTLE:MODEL_SETTLE + MODEL_WINDOW + 1]
    try:
        levels = measure.edge_spurs(edges, bounds, RATIO, PATTERN)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    error = measure.freq_error_ppm(edges, ref_edges, RATIO, PATTERN, MODEL_WINDOW,
                                   ref_edges[MODEL_SETTLE])

    # read the pull from the code that the logic settled at
    settled = float(np.mean(np.interp(bounds, data["time"], data["v(fine)"])))
    offset = settled - table["fine"]
    free = table["f0"] * (1 + table["fine_gain"] * offset + table["fine_curve"] * offset**2)
    pull_pct = -(1 - RATIO / PATTERN * REF_HZ / free) * 100
    print(f"  {name}: start code {code}, mean code {settled:.2f} in the window (a pull of "
          f"{pull_pct:+.3f} %), every pulse of the window on one pair, {error:+.3f} ppm, spurs "
          + ", ".join(f"{offset / 1e6:.0f} MHz {level:.1f} dBc"
                      for offset, level in levels.items())
          + f", {sim.seconds[name]:.0f} s", flush=True)
    return levels, pull_pct


def response_null(series, period_ps, near, level, order=4):
    """Crossing position (ps after the pulse centre) where the fitted shift rises through level,
    the one nearest near, for a series taken in order times the ring phase."""
    span = period_ps / order
    grid = near + np.linspace(-span / 2, span / 2, 721)
    shift = fit.fourier_eval(series, (-order * grid / period_ps) % 1.0) * period_ps - level
    index = np.flatnonzero((shift[:-1] < 0) & (shift[1:] >= 0))
    if index.size == 0:
        raise BenchError(f"the fitted response never rises through {level:+.2f} ps")
    zeros = grid[index] - shift[index] * (grid[index + 1] - grid[index]) \
        / (shift[index + 1] - shift[index])
    return float(zeros[np.argmin(np.abs(zeros - near))])


# Quarter response: one run of five pulses aimed at the decision instant and at both sides of
# the lock region
RESPONSE_LEAD = 2.45e-9
ALONE_POINTS = 12
AIM_OFFSETS = (-20.0, -5.0, 0.0, 5.0, 20.0)

# Aiming data at each corner: the free-running period and the crossing that a first pulse at the
# lead meets at the preset codes, the decision instant, and the quarter response (crossing ps after
# the pulse centre, shift ps), all from a ten-pulse run of the loop bench's phase response with
# the same lead and codes while this bench was written. They only place the pulses, and every
# figure comes from where the pulses of this bench's own run land. With the DAC's gate filter the
# ring leaves its .ic state at another pace, and at ss the first pulse of this bench's quarter
# run landed 40.6 ps from its aim, so that corner's first crossing is taken from that run.
AIM = {
    "tt_0p70v_25c": {
        "period": 345.037, "first": 18.1, "decision": -2.9,
        "curve": [(-42.5, -16.3), (-31.7, -19.7), (-25.6, -20.8), (-18.9, -20.3), (-6.3, -14.3),
                  (0.4, -10.2), (10.0, -5.4), (18.1, -3.0), (34.8, -8.3)]},
    "ss_0p665v_125c": {
        "period": 345.270, "first": -0.8, "decision": -0.6,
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
    crossing that much earlier, and the first pulse is aimed like the rest. Where the decisions
    of the run do not flip, the aiming data no longer fits the circuit: the run is aimed once
    more from where its first pulse landed and at its own period.
    """
    corner = sim.corner["corner"]
    if corner not in AIM:
        raise BenchError(f"no aiming data for {corner}")
    aim = AIM[corner]
    period = aim["period"] * 1e-12
    first = aim["first"]
    x, shift = np.array(aim["curve"]).T
    targets = aim["decision"] + np.array(AIM_OFFSETS)
    start = RESPONSE_LEAD - (phase_response.FIRST_EDGE - phase_response.START_FIT)
    for attempt, suffix in enumerate(("", "_again")):
        span = phase_response.span_of(QUARTER_PAIRS, period) * 1e12
        first_delay = (first - targets[0]) % span
        delays = phase_response.schedule(targets[0], targets, x, shift, span)
        edges = phase_response.reference_edges(period, first_delay * 1e-12, delays * 1e-12,
                                               RESPONSE_LEAD)
        print("quarter response: pulses aimed at "
              + " ".join(f"{target:+.1f}" for target in targets) + " ps", flush=True)
        result = phase_response.measured_run(sim, f"phase_ab_b{band}_f{fine}{suffix}", band, fine,
                                             QUARTER_PAIRS, period, edges, start)
        missed = phase_response.wrap(result["crossing_ps"] - targets, result["span_ps"])
        print(f"quarter response: pulses landed up to {np.max(np.abs(missed)):.1f} ps from their "
              "targets", flush=True)
        phase_response.print_table(result)
        if phase_response.flip_bracket(result["crossing_ps"], result["crossed"]) is not None:
            return result
        if attempt == 0:
            first, period = first + float(missed[0]), result["period"]
            print(f"quarter response: the decisions never flip, so the run is aimed again from a "
                  f"first crossing at {first:+.1f} ps", flush=True)
    return result


def matched_model_series(series, response, decision_ps, width, order):
    """The model's series matched through its rate form at the decision instant, and the rate
    form's beta after matching."""
    matched = loop.model_series(series, None, response, decision_ps, order, width)
    where = (-order * decision_ps * 1e-12 / response["period"]) % 1.0
    return matched, fit.rate_form_beta(matched, width, deck.PULSE_EDGE, response["period"],
                                       where, order=order)


def response_figures(series, response, figures, order, label):
    """Null of a fitted response midway up its rising branch, and the decision's offset from it."""
    period_ps = response["period"] * 1e12
    level = (float(np.min(response["shift_ps"])) + float(np.max(response["shift_ps"]))) / 2
    null = response_null(series, period_ps, figures["decision_ps"], level, order)
    print(f"{label}: null {null:+.2f} ps (shift {level:+.2f} ps), decision "
          f"{figures['decision_ps']:+.2f} ps, beta {figures['beta']:.3f}, pull "
          f"{figures['pull_pct']:+.3f} %", flush=True)
    return null, figures["decision_ps"] - null


def spur_bench(sim):
    """Pulse and ring mismatch on transistors, the responses of A alone and of A and B together,
    then the model's spur."""
    band, fine = loop.preset(sim)

    # Run the four transistor parts side by side, because none needs another's result, three
    # at a time of one thread each. The response of A alone takes two runs in turn, so it goes
    # first, and the short pulse path waits for a free thread.
    with ThreadPoolExecutor(max_workers=3) as pool:
        alone_task = pool.submit(loop.alone_response, sim, band, fine,
                                 RATIO / PATTERN * REF_HZ, ALONE_POINTS, RESPONSE_LEAD)
        seeds = pool.submit(ring_seeds, sim, band, fine)
        quarter = pool.submit(quarter_response, sim, band, fine)
        pulses = pool.submit(pulse_skews, sim)
        (skews, nominal_skew, widths), (departures, nominal_departures, gain) = \
            pulses.result(), seeds.result()
        response, alone = quarter.result(), alone_task.result()

    # skew of the pulse path under mismatch
    pulse_skew = mismatch_figure(skews)

    # pair spacing under mismatch
    pair_figures = np.array([[mismatch_figure(departures[:, k, column]) for column in range(2)]
                             for k in range(6)])
    pair_figures[0, 0] = 0.0
    pair_skew = float(np.max(pair_figures))

    # fit both responses
    series_a, figures_a = loop.quarter_fit(alone, order=2)
    series_ab, figures_ab = loop.quarter_fit(response)
    null_a, offset_a = response_figures(series_a, alone, figures_a, 2, "A alone")
    null_ab, offset_ab = response_figures(series_ab, response, figures_ab, 4, "quarter response")

    # match the model's series, both at one pulse width
    widths_ps = np.concatenate([alone["width_ps"], response["width_ps"]])
    width = float(np.mean(widths_ps)) * 1e-12
    print(f"model pulse width {width * 1e12:.2f} ps (A alone {np.mean(alone['width_ps']):.2f}, "
          f"A and B {np.mean(response['width_ps']):.2f})", flush=True)
    matched_a, model_beta_a = matched_model_series(series_a, alone, figures_a["decision_ps"],
                                                   width, 2)
    matched_ab, model_beta_ab = matched_model_series(series_ab, response,
                                                     figures_ab["decision_ps"], width, 4)

    # place the model's strobe where its samplers flip at the decision instant of A alone
    strobe = loop.model_strobe(matched_a, width, alone["period"], figures_a["decision_ps"], 2)
    strobe_both = loop.model_strobe(matched_ab, width, response["period"],
                                    figures_ab["decision_ps"], 4)
    print(f"model strobe {strobe * 1e12:+.2f} ps after the pulse centre for the decision "
          f"instant of A alone ({strobe_both * 1e12:+.2f} ps for that of A and B)", flush=True)

    # build the table: A alone for routed pulses, A and B for capture
    table = loop.quarter_model(sim, band, fine, 1 / alone["period"], gain, 0.0, alone,
                               matched_a, matched_ab, figures_a, width=width)
    if abs(table["timing"]["decision"] - strobe) > 1e-15:
        raise BenchError("the model table's strobe is not the one printed")

    # run the model with both signs of the pair skew against the pulse skew
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    deck.compile_ring(folder)
    pull = float(fit.fourier_eval(series_a, (-2 * figures_a["decision_ps"] * 1e-12
                                             / alone["period"]) % 1.0))
    estimate = 20 * math.log10(max(abs(figures_a["pull_pct"]) / 100 * RATIO / PATTERN, 1e-15))
    print(f"A alone: a pull of {figures_a['pull_pct']:+.3f} % puts the reference sideband near "
          f"{estimate:.1f} dBc", flush=True)
    levels, pulls = {}, []
    for sign, name in ((1, "spur_same"), (-1, "spur_opposite")):
        found, model_pull = model_spur(model_sim, table, figures_a["decision_ps"], pull,
                                       (pulse_skew + sign * pair_skew) * 1e-12,
                                       sign * pair_skew * 1e-12, name)
        pulls.append(model_pull)
        for offset, level_dbc in found.items():
            levels[offset] = max(levels.get(offset, -math.inf), level_dbc)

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
    print(f"beta_quarter = {figures_a['beta']:.4f}")
    print(f"beta_model = {model_beta_a:.4f}")
    print(f"pull_pct = {figures_a['pull_pct']:.4f}")
    print(f"pull_model_pct = {max(pulls, key=abs):.4f}")
    print(f"decision_ps = {figures_a['decision_ps']:.3f}")
    print(f"model_strobe_ps = {strobe * 1e12:.3f}")
    print(f"null_ps = {null_a:.3f}")
    print(f"strobe_offset_ps = {offset_a:.3f}")
    print(f"beta_both = {figures_ab['beta']:.4f}")
    print(f"beta_model_both = {model_beta_ab:.4f}")
    print(f"pull_both_pct = {figures_ab['pull_pct']:.4f}")
    print(f"decision_both_ps = {figures_ab['decision_ps']:.3f}")
    print(f"null_both_ps = {null_ab:.3f}")
    print(f"strobe_offset_both_ps = {offset_ab:.3f}")
    for offset, level_dbc in levels.items():
        print(f"spur_{round(offset / 1e6)}mhz_dbc = {level_dbc:.2f}")
    print(f"spur_dbc = {max(levels.values()):.2f}")
    print(f"bench_s = {sum(sim.seconds.values()) + sum(model_sim.seconds.values()):.0f}")
