"""Whole transistor loop at 29/4 with the tracking RTL"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import injection
from logic_cases import ROUTED, form_misses
import measure
import phase_response
from simulator import (BAND_BITS, FINE_BITS, REF_HZ, REF_PERIOD, ROOT, BenchError, Simulator, bits,
                       code_sources, controls, free_frequency, loads, preset_codes,
                       read_run, reference_source, ring_ic, search_codes, top_instance)

sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import fit  # noqa: E402

# Loop run: quarter ratio 29/4, settled, then a 40-cycle window
# The tracking RTL routes each pulse. Both pairs fire during capture, and once the crossing
# prediction holds each pulse goes to the one pair whose crossing it meets.
LOOP_NUM = 29
LOOP_DEN = 4
LOOP_PAIRS = (0, 3)
ALONE = phase_response.FALLBACK
BOTH = phase_response.QUARTER
SETTLE_CYCLES = 36
LOOP_WINDOW = 40
LOOP_CYCLES = SETTLE_CYCLES + LOOP_WINDOW + 2
START_PHASE_DEG = 150.0

# Two-run form: free runs either side of the preset code, the quarter phase response, the model
# fitted to them settling from the same start as the transistors, then the transistor run
# started in lock
FINE_STEP = 48
RESPONSE_POINTS = 12

# A alone meets a crossing every half cycle, so its five coarse pulses lie 69 ps apart, and the
# second run's pulses, placed from them, landed up to 12 ps off at tt and 22 ps off at ff. While
# the decision bracket is still wider than BRACKET_WIDEST, the pulses' landing accuracy, a
# further run places AIMED_POINTS pulses inside it, at most AIMED_RUNS times. Each first pulse
# repeats the first run's first crossing and is left out. With one such run the bracket at tt
# ended at +2.2 or +3.4 ps as the pulses happened to land, on a response whose slope falls from
# 0.56 to 0.45 across it.
BRACKET_WIDEST = 3.0
AIMED_POINTS = 5
AIMED_RUNS = 2

# The model settles for 320 cycles before its window. At the slow corner the preset code lies
# 42 LSB below the lock code, and after 160 cycles the tracking gain was still shifting down
# (3.9 ps of wander against 0.6 to 0.7 ps after 320).
MODEL_SETTLE = 320

# Transistor run started in lock: settled cycles, then a 20 ps reference phase step (a larger
# step leaves the decoding pairs inside the sampler offset) and ten cycles after it. The run
# starts at the code where the model settled, with A rising at the early end's decision
# instant. Both pairs fire until the tracking RTL's prediction holds (four pulses), and at that
# code, which carries the pull of one pair, they push the crossing towards the late edge of
# their lock region. One pair a pulse then brings it back within about seven cycles. The run
# therefore settles for 21 cycles, and the bench fails unless its last two patterns before the
# step agree within SETTLED_PS and one tracking step's dither (a fine step over beta, in time).
# With one pair a pulse it also fails unless each pulse of those two patterns went to the one
# pair that its predicted crossing names, A and B in turn.
# The output count is read over four reference cycles opening at the edge of the settled
# pattern that lies farthest from an output edge. At ff the pattern puts an output edge 4 ps
# after one reference edge, and a window opening there lost that edge while the start settled.
LOCK_PRE = 21
STEP_AFTER = 10
SETTLED_PS = 0.5
STEP = 20e-12
SIGN_REACH = 8e-12

# Track gains as the register block resets them: 4 LSB a cycle at the start, halving at each
# sign reversal down to 1/8 LSB a cycle (a shift of s is 2^s/128 LSB).
START_SHIFT = 9
TRACK_SHIFT = 4

# Free-running codes for 29/4 at each corner, from `python3 benches/bench.py codes` (the
# codes bench, transistors, injection off) at the corners' own wire load. The loop starts from
# them, so its first task is to take up the injection pull. A run at another wire load searches
# its own codes instead.
PRESETS = {
    "tt_0p70v_25c": (15, 459, "codes bench at tt_0p70v_25c: 2.89979 GHz"),
    "ss_0p665v_125c": (9, 560, "codes bench at ss_0p665v_125c: 2.89983 GHz"),
    "ff_0p735v_m40c": (27, 511, "codes bench at ff_0p735v_m40c: 2.90013 GHz"),
}


def build_logic(sim):
    """Compile the tracking RTL for d_cosim into the run folder."""
    sources = [ROOT / "rtl/track_cosim.sv", ROOT / "rtl/track.sv", ROOT / "rtl/crossing_decode.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", "track_cosim.vvp", *map(str, sources)],
                            cwd=sim.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stdout.strip())


def logic_block(vdd, fine_init, ratio, enable_at, start_shift=START_SHIFT, both_pairs=False,
                routed=True):
    """Tracking RTL through d_cosim; every code it drives leaves through a dac_bridge.

    Where routed, the enables of pairs A and B leave inverted, because the top takes them
    through a kit inverter.
    """
    high, low = "logic_high", "logic_low"

    def levels(value, width):
        return [high if bit else low for bit in reversed(bits(value, width))]

    inputs = ([high if both_pairs else low] + levels(ratio % 4, 2) + levels(start_shift, 4)
              + levels(TRACK_SHIFT, 4) + levels(fine_init, FINE_BITS) + [f"samp_d{k}" for k in reversed(range(6))])
    fine_out = [f"fine_d{k}" for k in reversed(range(FINE_BITS))]
    fine_in = [f"fine{k}_in" for k in reversed(range(FINE_BITS))]
    gear = [f"gear_d{k}" for k in reversed(range(4))]
    route = ["aroute [pair_a_n_d pair_b_n_d] [en0_n_in en3_n_in] to_code"] if routed else []
    return "\n".join(route + [
        f"Vrst rst_a 0 PWL(0 0 20p 0 40p {vdd})",
        f"Venable enable_a 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd})",
        "Vload load_a 0 0",
        f"Vhigh high_a 0 {vdd}",
        "Vlow low_a 0 0",
        "aadc [ref rst_a enable_a load_a high_a low_a samp0 samp1 samp2 samp3 samp4 samp5]",
        f"+ [ref_d rst_d enable_d load_d {high} {low} samp_d0 samp_d1 samp_d2 samp_d3 samp_d4 samp_d5]"
        " to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "alogic [" + inputs[0] + " ref_d rst_d enable_d load_d " + " ".join(inputs[1:]) + "]",
        "+ [pair_b_d pair_a_d " + " ".join(fine_out)
        + " cross_d1 cross_d0 valid_d early_d agree_d full_d miss_d " + " ".join(gear)
        + "] track_logic",
        ".model track_logic d_cosim simulation=\"ivlng\" sim_args=[\"track_cosim.vvp\"] delay=1e-12",
        "adac [" + " ".join(fine_out) + "]",
        "+ [" + " ".join(fine_in) + "] to_code",
        f".model to_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12",
        "ainv_a pair_a_d pair_a_n_d route_not",
        "ainv_b pair_b_d pair_b_n_d route_not",
        ".model route_not d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15",
        "aprobe [cross_d1 cross_d0 valid_d early_d agree_d miss_d pair_a_d pair_b_d "
        + " ".join(gear) + "]",
        "+ [cross1 cross0 valid early agree miss route_a route_b gear3 gear2 gear1 gear0] to_probe",
        ".model to_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        "t_rise=1e-12 t_fall=1e-12",
    ])


def reference_steps(delay, cycles, step_cycle, step):
    """The reference of reference_source, with every edge from step_cycle on moved by step."""
    high = REF_PERIOD / 2 - 20e-12
    points = ["0 0"]
    for k in range(cycles + 1):
        rise = delay + k * REF_PERIOD + (step if k >= step_cycle else 0.0)
        points += [f"{rise:.6e} 0", f"{rise + 20e-12:.6e} {{vdd}}",
                   f"{rise + 20e-12 + high:.6e} {{vdd}}", f"{rise + 40e-12 + high:.6e} 0"]
    return "\n".join([
        "Vsrc src 0 PWL(" + " ".join(points) + ")",
        "xsrc vss vdd src ref_in INVx1_ASAP7_75t_R",
        "Cref ref_in vss {cwire}",
    ])


def loop_deck(sim, name, band, fine, delay, pairs, cycles, step=None, start_shift=START_SHIFT,
              both_pairs=False):
    """The whole transistor loop at 29/4 with the tracking RTL.

    pairs LOOP_PAIRS lets the tracking RTL route every pulse to A, B or both; any other pairs
    are enabled for good. step, where given, is (reference cycle, seconds): the reference edges
    from that cycle on come later by that much.
    """
    routed = tuple(pairs) == LOOP_PAIRS
    vdd = sim.corner["vdd"]
    fine_nodes = [f"fine{k}_in" for k in range(FINE_BITS)]
    stop = delay + cycles * REF_PERIOD
    enable_at = delay + REF_PERIOD
    probes = ["v(ref)", "v(clk_out)", "v(xtop.xring.p0)", "v(xtop.xring.p6)", "v(xtop.xring.p3)",
              "v(xtop.xring.p9)", "v(xtop.strobe)", "v(cross1)", "v(cross0)", "v(valid)",
              "v(early)", "v(agree)", "v(miss)", "v(route_a)", "v(route_b)"] \
        + [f"v(gear{k})" for k in range(4)] \
        + [f"v(fine{k}_in)" for k in range(FINE_BITS)]
    reference = reference_source(delay) if step is None else reference_steps(delay, cycles, *step)
    deck = [sim.preamble(f"loop {name}"), reference, loads(), top_instance(fine_nodes)]
    deck += code_sources("band", band, BAND_BITS, vdd, inverted=True)
    static = controls(vdd, pairs, True)
    if routed:
        static = [line for line in static if line.split()[0] not in ("Ven0", "Ven3")]
    deck += static
    deck += [logic_block(vdd, fine, LOOP_NUM, enable_at, start_shift, both_pairs, routed)]
    deck += [ring_ic(vdd), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    # Print 12 digits, because time points 10 fs apart merge at the default 8 in a long run.
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(probes), "run", "rusage totiter",
             f"wrdata {name}.txt " + " ".join(probes),
             "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    return read_run(sim, name, probes, stop)


def ring_phase_at(rising, period, instants):
    """Ring phase in degrees after the last pair-0 rising crossing, at each instant."""
    phases = []
    for instant in instants:
        before = rising[rising <= instant]
        if before.size == 0:
            raise BenchError("no pair-0 crossing before the first strobe")
        phases.append(360.0 * ((instant - before[-1]) / period % 1.0))
    return np.array(phases)


def align_start(sim, band, fine, frequency, target_deg=START_PHASE_DEG):
    """Shift the reference so that the strobe of the first injected reference edge meets the
    ring at target_deg past A rising."""
    delay = 1.0e-9

    # Read the strobe of the second edge, where injection starts. Until that edge the tracking
    # RTL holds the code at mid-scale, which at ss ran the ring 0.7 % off the lock code and put
    # the first pulse 17 ps from a start aimed at the first strobe.
    data = loop_deck(sim, "loop_align", band, fine, delay, pairs=(), cycles=2)
    t = data["time"]
    vdd = sim.corner["vdd"]
    rising = measure.diff_crossings(t, data["v(xtop.xring.p0)"], data["v(xtop.xring.p6)"], "rise")

    # skip any strobe that the supply ramp makes before the first reference edge
    strobes = measure.crossings(t, data["v(xtop.strobe)"], vdd / 2, "rise")
    strobes = strobes[strobes > delay]
    if strobes.size < 2:
        raise BenchError("align run: no strobe after the second reference edge")
    period = 1 / frequency
    phase = ring_phase_at(rising, period, strobes[1:2])[0]
    shift = ((target_deg - phase) / 360.0 % 1.0) * period
    print(f"align: first injected strobe at {phase:.0f} deg after A rising, reference delayed "
          f"{shift * 1e12:.1f} ps for {target_deg:.0f} deg", flush=True)
    return delay + shift


def step_response(offsets, first, count, period):
    """Edge offsets after a step against the settled pattern of the same quarter, folded to
    within half an output period so that an edge passing the reference edge does not jump."""
    base = offsets[first - 4:first]
    response = np.array([offsets[first + n] - base[n % 4] for n in range(count)])
    return (response + period / 2) % period - period / 2


def count_windows(out_edges, ref_edges, settled, last, period):
    """Output edges over four reference cycles, once near the start and once at the end.

    Both windows open at the phase of the settled pattern (reference edges settled to
    settled + 3) whose nearest output edge is farthest away, the first at reference edge 1 to 4
    and the last ending at or before reference edge last. Returns the counts and the opening
    edges.
    """
    offsets = measure.edge_before(out_edges, ref_edges[settled:settled + 4]) \
        - ref_edges[settled:settled + 4]
    margins = np.minimum(-offsets, period + offsets)
    if not np.all(np.isfinite(margins)):
        raise BenchError("lock run: a settled reference edge has no output edge before it")
    phase = (settled + int(np.argmax(margins))) % 4
    first = 1 + (phase - 1) % 4
    final = last - 4 - (last - 4 - phase) % 4
    counts = [int(np.sum((out_edges >= ref_edges[k]) & (out_edges < ref_edges[k + 4])))
              for k in (first, final)]
    return counts, (first, final)


def pattern_drift(offsets, first, period):
    """Largest difference between the two four-cycle patterns before edge first, and the
    cycle of the later pattern where it lies (edges folded to within half a period)."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or first < 8 or first > values.size:
        raise ValueError(f"need eight settled cycles before edge {first}")
    moved = (values[first - 4:first] - values[first - 8:first - 4] + period / 2) % period \
        - period / 2
    if not np.all(np.isfinite(moved)):
        raise ValueError("a settled reference edge has no output edge before it")
    worst = int(np.argmax(np.abs(moved)))
    return float(moved[worst]), first - 4 + worst


def step_mismatch(transistors, model, step=STEP):
    """Largest difference of two step responses as a share of the step in %, and its cycle."""
    measured = np.asarray(transistors, dtype=float)
    predicted = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or measured.size < 2:
        raise ValueError("two step responses of the same length, at least 2 cycles, are needed")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("NaN or infinite value in a step response")
    if not step > 0:
        raise ValueError("the step must be positive")
    difference = np.abs(measured - predicted)
    cycle = int(np.argmax(difference))
    return float(difference[cycle] / step * 100), cycle


def sideband_levels(edges, bounds):
    """Sidebands at 29/4 of the output edges between the first and the last of bounds, whole
    patterns of reference edges, all moved to lie midway between two output edges.

    An output edge can lie a few ps from a reference edge (4 ps at ff), where the window would
    count it or not by chance.
    """
    edges = np.asarray(edges, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    before, after = edges[edges <= bounds[0]], edges[edges > bounds[0]]
    if before.size == 0 or after.size == 0:
        raise ValueError("no output edge on each side of the window's first reference edge")
    shift = (before[-1] + after[0]) / 2 - bounds[0]
    return measure.edge_spurs(edges, bounds + shift, LOOP_NUM, LOOP_DEN)


def count_error(counts, ratio):
    """Sum of the differences of whole four-cycle output counts from N of the ratio N/4."""
    values = np.asarray(counts)
    if values.ndim != 1 or values.size == 0 or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"counts {counts!r}: whole output counts are needed")
    if int(ratio) != ratio or not 24 <= ratio <= 40:
        raise ValueError(f"ratio {ratio}: N of N/4 from 24 to 40 is needed")
    return int(np.sum(np.abs(values - int(ratio))))


def check_routing(routes, predicted, pulses=8):
    """Raise BenchError unless at least pulses pulses each went to exactly one pair, the one that
    its predicted crossing names, A and B in turn (the logic bench's rule for one pair a pulse)."""
    routes = list(routes)
    predicted = list(predicted)
    if len(routes) < pulses or len(predicted) != len(routes):
        raise BenchError(f"lock run: {len(routes)} routed pulses and {len(predicted)} predicted "
                         f"crossings, {pulses} of each needed")

    pairs = np.array([[route in ("A", "both"), route in ("B", "both")] for route in routes])
    misses = form_misses(pairs, np.array(predicted, dtype=int), ROUTED)
    if misses.size:
        listed = ", ".join(f"pulse {n} went to {routes[n]} for predicted crossing {predicted[n]}"
                           for n in misses)
        raise BenchError(f"lock run: settled pulses not {ROUTED}: {listed}")


def lock_step(sim, band, fine, frequency, decision_delay, settled_ps, both_pairs=False):
    """Transistor loop started in lock, then a reference phase step.

    The ring starts at the lock code with A rising at the sampler's decision instant, and
    track runs at its tracking gain. Returns the output count over whole four-cycle patterns
    before and after the step, the edge response to the step, the decisions and routes before
    it, the first decisions after it, and the sidebands of the output before it.
    """
    target = (-360.0 * decision_delay * frequency) % 360.0
    delay = align_start(sim, band, fine, frequency, target)

    # stop after the reference edge that closes the last response cycle
    cycles = LOCK_PRE + STEP_AFTER
    data = loop_deck(sim, "lock_step", band, fine, delay, LOOP_PAIRS, cycles,
                     step=(LOCK_PRE, STEP), start_shift=TRACK_SHIFT, both_pairs=both_pairs)
    vdd = sim.corner["vdd"]
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > delay]
    ref_falls = measure.crossings(t, data["v(ref)"], vdd / 2, "fall")
    ref_falls = ref_falls[ref_falls > ref_edges[0]]
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    if ref_edges.size < cycles or ref_falls.size < LOCK_PRE + 5:
        raise BenchError(f"lock run: {ref_edges.size} reference edges of {cycles}")

    # count whole patterns before the step and at the end of the run
    counts, windows = count_windows(out_edges, ref_edges, LOCK_PRE - 4, cycles - 1, 1 / frequency)

    # check that the base pattern has settled
    offsets = measure.edge_before(out_edges, ref_edges) - ref_edges
    drift, drift_cycle = pattern_drift(offsets, LOCK_PRE, 1 / frequency)
    print(f"lock run: the last pattern before the step moved by up to {drift * 1e12:+.3f} ps "
          f"(cycle {drift_cycle}) against the one before it, {settled_ps * 1e12:.3f} ps allowed",
          flush=True)
    if abs(drift) > settled_ps:
        raise BenchError(f"lock run: not settled after {LOCK_PRE} cycles (the pattern moved by "
                         f"{drift * 1e12:+.3f} ps at cycle {drift_cycle})")

    # take the edge response against the settled pattern of the same phase
    response = step_response(offsets, LOCK_PRE, STEP_AFTER, 1 / frequency)
    if not np.all(np.isfinite(response)):
        raise BenchError("lock run: a reference edge has no output edge before it")

    # read the sidebands of the two whole patterns before the step
    try:
        spurs = sideband_levels(out_edges, ref_edges[LOCK_PRE - 9:LOCK_PRE])
    except ValueError as error:
        raise BenchError(f"lock run sidebands: {error}") from error

    # read the decisions and the routes of the settled cycles and of the first after the step
    # track registers a decision on the reference edge after its strobe, so the decision on
    # the pulse of edge n shows after edge n + 1. The route of the pulse of edge n is set at
    # the falling edge before it, from the crossing of pulse n - 1 advanced by N mod 4, and
    # that crossing shows after edge n.
    settled = np.arange(LOCK_PRE - 9, LOCK_PRE - 1)
    read = ref_falls[settled + 1]
    before_early = sample_at(t, data["v(early)"], read) > 0.5
    before_valid = sample_at(t, data["v(valid)"], read) > 0.5
    route = ref_edges[settled] - 0.1e-9
    routes = ["AB"[int(b)] if a != b else ("both" if a else "none")
              for a, b in zip(sample_at(t, data["v(route_a)"], route) > 0.5,
                              sample_at(t, data["v(route_b)"], route) > 0.5)]
    read = ref_falls[settled]
    seen = (2 * (sample_at(t, data["v(cross1)"], read) > 0.5)
            + (sample_at(t, data["v(cross0)"], read) > 0.5))
    predicted = [int(crossing) for crossing in (seen + LOOP_NUM) % 4]
    read = ref_falls[LOCK_PRE + 1:LOCK_PRE + 5]
    early = sample_at(t, data["v(early)"], read) > 0.5
    valid = sample_at(t, data["v(valid)"], read) > 0.5
    print("lock run, cycles after the step: edge response (ps)")
    for n, value in enumerate(response):
        print(f"  {n:2d} {value * 1e12:+8.3f}")
    print(f"lock run: counts {counts} over cycles {windows[0]} to {windows[0] + 3} and "
          f"{windows[1]} to {windows[1] + 3} ({LOOP_NUM} expected each)", flush=True)
    print(f"lock run: cycles {settled[0]} to {settled[-1]} before the step decided "
          f"{''.join('E' if e else 'L' for e in before_early)} valid "
          f"{''.join(str(int(v)) for v in before_valid)}, pulses routed to {' '.join(routes)} "
          f"for predicted crossings {' '.join(map(str, predicted))}", flush=True)
    print(f"lock run: decisions after the step {''.join('E' if e else 'L' for e in early)} "
          f"valid {''.join(str(int(v)) for v in valid)}", flush=True)
    print("lock run sidebands before the step: "
          + ", ".join(f"{round(offset / 1e8) * 100} MHz {level:.1f} dBc"
                      for offset, level in spurs.items()),
          flush=True)
    periods = np.diff(out_edges[(out_edges >= ref_edges[LOCK_PRE - 9])
                                & (out_edges <= ref_edges[LOCK_PRE - 1])])

    # hold the settled pulses to one pair each
    if not both_pairs:
        check_routing(routes, predicted, settled.size)
        print(f"lock run: cycles {settled[0]} to {settled[-1]} took one pair a pulse as predicted",
              flush=True)
    return {"counts": counts, "response": response, "early": early, "valid": valid,
            "drift": drift, "drift_cycle": drift_cycle, "spurs": spurs, "routes": routes,
            "shortest_ps": float(np.min(periods)) * 1e12,
            "longest_ps": float(np.max(periods)) * 1e12}


def preset(sim):
    return preset_codes(sim, PRESETS, LOOP_NUM / LOOP_DEN * REF_HZ, FINE_STEP)


def whole_loop(sim):
    """The whole transistor loop from the preset codes, settled, then measured."""
    band, fine = preset(sim)
    build_logic(sim)
    frequency = free_frequency(sim, band, fine)
    delay = align_start(sim, band, fine, frequency)
    data = loop_deck(sim, "loop", band, fine, delay, LOOP_PAIRS, LOOP_CYCLES)
    report_loop(sim, data, band, fine, delay, frequency)


# Pulses land within about 3 ps of their targets, and the pull moves by about 0.025 % a ps at
# ff, so a bracket narrower than that is widened to it about its middle.
LANDING_PS = 3.0


def quarter_fit(response, order=4):
    """Series, decision instant, lock region, beta and pull of a phase response at 29/4, of A
    and B together (order 4, a quarter cycle apart) or of A alone (order 2).

    beta, the pull and the decision margin are read at the middle of the decision bracket and
    at both of its ends, because the pulses fix the flip only to within the bracket.
    """
    if order not in (2, 4):
        raise ValueError(f"order {order}: 4 for A and B together, 2 for A alone")
    x, shift, span = response["crossing_ps"], response["shift_ps"], response["span_ps"]
    instant, bracket, misfits = phase_response.decision_instant(x, response["crossed"])
    if bracket[1] - bracket[0] < LANDING_PS:
        bracket = (instant - LANDING_PS / 2, instant + LANDING_PS / 2)
    early, late, height = phase_response.lock_region(x, shift, span)
    period_ps = response["period"] * 1e12
    series = fit.fourier_fit((-order * np.asarray(x) / period_ps) % 1.0,
                             np.asarray(shift) / period_ps)

    def at(where_ps):
        where = (-order * where_ps / period_ps) % 1.0
        pull = float(fit.fourier_eval(series, where)) * period_ps
        return {"decision_ps": float(where_ps),
                "beta": float(-order * fit.fourier_slope(series, where)),
                "pull_pct": pull * 1e-12 / REF_PERIOD * 100,
                "margin_ps": min(where_ps - early, late - where_ps)}

    figures = dict(at(instant), bracket_ps=bracket[1] - bracket[0], misfits=misfits,
                   early_ps=early, late_ps=late, range_pct=height * 1e-12 / REF_PERIOD * 100,
                   strobe_ps=float(np.nanmean(response["strobe_ps"])),
                   ends=[at(bracket[0]), at(bracket[1])], order=order)
    name = "A and B" if order == 4 else "A alone"
    print(f"{name} response: decision {instant:+.2f} ps after the pulse centre "
          f"(bracket {bracket[0]:+.2f} to {bracket[1]:+.2f} ps), lock region {early:+.2f} to "
          f"{late:+.2f} ps, range {figures['range_pct']:.3f} %", flush=True)
    for end_name, end in zip(("early", "late"), figures["ends"]):
        print(f"  {end_name} end {end['decision_ps']:+.2f} ps: beta {end['beta']:.3f}, pull "
              f"{end['pull_pct']:+.3f} %, decision margin {end['margin_ps']:.2f} ps", flush=True)
    return series, figures


# The loop rows bound beta on both sides (0.5 to 0.9), so the worse end is the one farther
# from the middle of that band.
BETA_MIDDLE = 0.7


def worse_end(ends):
    """Figures of the decision bracket's ends, each taken at the end where it is worse."""
    if len(ends) != 2:
        raise ValueError(f"{len(ends)} bracket ends, 2 expected")
    return {"beta": max((end["beta"] for end in ends), key=lambda b: abs(b - BETA_MIDDLE)),
            "pull_pct": max((end["pull_pct"] for end in ends), key=abs),
            "margin_ps": min(end["margin_ps"] for end in ends)}


def response_points(response, order=4):
    """Ring phases (order theta) and shifts in cycles of a phase response."""
    period_ps = response["period"] * 1e12
    return ((-order * np.asarray(response["crossing_ps"]) / period_ps) % 1.0,
            np.asarray(response["shift_ps"]) / period_ps)


def rate_form_series(series, response, order=4):
    """The series whose model rate form lies on the measured shifts."""
    width = float(np.mean(response["width_ps"])) * 1e-12
    try:
        return fit.rate_form_fit(series, width, deck.PULSE_EDGE, response["period"],
                                 *response_points(response, order), order=order)
    except ValueError as error:
        raise BenchError(str(error)) from error


def model_series(series, fitted, response, where_ps, order=4, width=None):
    """The series matched to the model's rate form at a decision instant (ps), from the plain
    fit and its rate-form fit (fitted, or None to fit it here), for a model pulse of width
    (s, the response's mean width if None)."""
    period = response["period"]
    where = (-order * where_ps / (period * 1e12)) % 1.0
    width = float(np.mean(response["width_ps"])) * 1e-12 if width is None else width
    try:
        matched, harmonic = fit.matched_series(series, width, deck.PULSE_EDGE, period, where,
                                               *response_points(response, order), order=order,
                                               fitted=fitted)
    except ValueError as error:
        raise BenchError(str(error)) from error
    before = fit.rate_form_beta(series, width, deck.PULSE_EDGE, period, where, order=order)
    after = fit.rate_form_beta(matched, width, deck.PULSE_EDGE, period, where, order=order)
    name = "A and B" if order == 4 else "A alone"
    print(f"  model of {name} at {where_ps:+.2f} ps: rate-form beta {before:.3f} from the plain "
          f"fit, {after:.3f} matched (harmonic {harmonic})", flush=True)
    return matched


def alone_response(sim, band, fine, frequency, points, lead=phase_response.FIRST_EDGE):
    """Phase response of A alone at 29/4, with a third run inside a wide decision bracket."""
    result = phase_response.phase_response(sim, band, fine, ALONE, frequency, points=points,
                                           lead=lead)
    for run in range(AIMED_RUNS):
        try:
            _, (low, high), _ = phase_response.decision_instant(result["crossing_ps"],
                                                                result["crossed"])
        except ValueError as error:
            raise BenchError(f"A alone: {error}") from error
        if high - low <= BRACKET_WIDEST:
            break
        print(f"A alone: decision bracket {low:+.2f} to {high:+.2f} ps, {AIMED_POINTS} more "
              "pulses inside it", flush=True)
        aimed = phase_response.phase_response(sim, band, fine, ALONE, frequency,
                                              points=AIMED_POINTS + 1, window=(low, high),
                                              earlier=result, lead=lead,
                                              suffix="_dense" if run == 0 else f"_dense{run + 1}")
        result = phase_response.merge(result, aimed, skip=1)
    return result


def model_strobe(series, width, period, decision_ps, order):
    """Strobe time after the pulse centre (s) at which the model's samplers flip for a ring
    whose undisturbed crossing lies at the measured decision instant.

    The model's ring has taken part of the pulse's shift by the strobe, so its samplers see the
    crossing earlier or later than the undisturbed ring would. With its strobe at the decision
    instant itself, the model settled at typical with a pull of 0.06 % against the 0.14 % that
    A alone gives there on transistors.
    """
    crossing = decision_ps * 1e-12
    where = (-order * crossing / period) % 1.0
    strobe = crossing
    for _ in range(60):
        taken = float(fit.rate_form_shift(series, width, deck.PULSE_EDGE, period, [where],
                                          order=order, until=strobe)[0]) * period
        moved = crossing - taken
        if abs(moved - strobe) < 1e-16:
            return moved
        strobe = moved
    raise BenchError(f"no strobe time flips the model at {decision_ps:+.2f} ps")


def measure_responses(sim, band, fine):
    """Free runs either side of the preset code, then the phase responses of A alone and of A
    and B together at 29/4, each pair of runs side by side."""
    codes = (fine - FINE_STEP, fine + FINE_STEP)
    with ThreadPoolExecutor(max_workers=2) as pool:
        frequencies = list(pool.map(lambda code: free_frequency(sim, band, code), codes))
    frequency = sum(frequencies) / 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {ALONE: pool.submit(alone_response, sim, band, fine, frequency, RESPONSE_POINTS),
                BOTH: pool.submit(phase_response.phase_response, sim, band, fine, BOTH, frequency,
                                  points=RESPONSE_POINTS)}
        responses = {pairs: run.result() for pairs, run in runs.items()}
    for pairs in (ALONE, BOTH):
        phase_response.print_table(responses[pairs])
    return list(zip(codes, frequencies)), responses


def quarter_table(sim, band, fine, both_pairs=False):
    """The model's tables at 29/4, one at each end of the decision bracket of the routing's
    response (A alone, or A and B together where both pairs fire on every pulse), from
    transistor runs at the preset codes, with the figures of both responses."""
    points, responses = measure_responses(sim, band, fine)
    alone, both = responses[ALONE], responses[BOTH]
    points.append((fine, 1 / alone["period"]))
    f0, gain, curve = fit.fine_curve(points, fine)
    series_a, figures = quarter_fit(alone, order=2)
    series_ab, figures_both = quarter_fit(both, order=4)
    fitted_a = rate_form_series(series_a, alone, order=2)
    fitted_ab = rate_form_series(series_ab, both, order=4)
    tables = []
    for end in (figures_both if both_pairs else figures)["ends"]:
        matched_a = model_series(series_a, fitted_a, alone, end["decision_ps"], order=2)
        matched_ab = model_series(series_ab, fitted_ab, both, end["decision_ps"], order=4)
        tables.append(quarter_model(sim, band, fine, f0, gain, curve, both if both_pairs
                                    else alone, matched_a, matched_ab, end,
                                    order=4 if both_pairs else 2))
    return tables, figures, figures_both


def quarter_model(sim, band, fine, f0, gain, curve, response, series_a, series_ab, figures,
                  order=2, width=None):
    """Model table at 29/4 with the series of A alone and of A and B together, its samplers
    flipping where the transistors decide at figures["decision_ps"] on the routing's series (A
    alone, order 2, or A and B together, order 4)."""
    width = float(np.mean(response["width_ps"])) * 1e-12 if width is None else width
    strobe = model_strobe(series_a if order == 2 else series_ab, width, response["period"],
                          figures["decision_ps"], order)

    # The model's pulse and strobe share one delay from the reference, which drops out of every
    # figure of its runs, so a nominal delay stands for the measured one.
    return {
        "corner": sim.corner["corner"], "vdd": sim.corner["vdd"], "band": band, "fine": fine,
        "frequency": f0, "f0": f0, "fine_gain": gain, "fine_curve": curve, "band_period": 0.0,
        "supply_gain": 0.0, "swing": 0.3, "vcm": 0.25, "polarity": [1] * 6,
        "response_a": series_a, "response_ab": series_ab,
        "curve": {"width_ps": width * 1e12},
        "timing": {"pulse_centre": 100e-12, "decision": strobe},
    }


def pulled_code(table, pull_pct):
    """Fine code whose free-running frequency the pull (in % of the reference period) brings
    to 29/4, on the table's fine curve."""
    target = LOOP_NUM / LOOP_DEN * REF_HZ * (1 - pull_pct / 100) / table["f0"] - 1
    gain, curve = table["fine_gain"], table["fine_curve"]
    offset = target / gain
    for _ in range(8):
        offset -= (gain * offset + curve * offset**2 - target) / (gain + 2 * curve * offset)
    return int(round(table["fine"] + offset))


def model_simulator(sim):
    """Simulator for the model runs, in the model folder with the ring compiled there."""
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    deck.compile_ring(folder)
    return model_sim


def model_settle(model_sim, table, band, fine, name="settle", pull_pct=None, both_pairs=False):
    """The model settling from a preset code and the start phase, then a reference step.

    The series is matched to the transistors only near the decision instant, and far from it
    the match can bend the curve enough to stop the model taking up the pull (at ss the late
    end's match held the code at the free-running preset for the whole run). The run therefore
    starts at the code that the pull at the decision instant brings to 29/4, as the model
    bench's quarter runs do, and settles from the start phase's error.
    """
    inject = deck.START + 2 * deck.REF_PERIOD
    cycles = MODEL_SETTLE + STEP_AFTER + 2
    start = fine if pull_pct is None else pulled_code(table, pull_pct)
    print(f"model settling run {name}: starts at fine {start}", flush=True)
    run = {"name": name, "logic": "track", "ratio": LOOP_NUM, "cycles": cycles, "band": band,
           "inject_at": inject, "fine_init": start, "step": (MODEL_SETTLE, STEP),
           "phase0": deck.phase_zero(table, inject, START_PHASE_DEG / 360.0),
           "both_pairs": both_pairs}
    edges, ref_edges, data = deck.run_loop(model_sim, table, run)
    start = ref_edges[MODEL_SETTLE - LOOP_WINDOW - 1]
    error = measure.freq_error_ppm(edges, ref_edges[:MODEL_SETTLE], LOOP_NUM, LOOP_DEN,
                                   LOOP_WINDOW, start)
    wander = measure.phase_wander_ps(edges, ref_edges[:MODEL_SETTLE], 4, start)
    code = int(round(float(np.interp(ref_edges[MODEL_SETTLE - 1], data["time"], data["v(fine)"]))))
    offsets = measure.edge_before(edges, ref_edges) - ref_edges
    response = step_response(offsets, MODEL_SETTLE, STEP_AFTER, 1 / table["f0"])

    # count the pulses of the window that fired both pairs
    pulses = ref_edges[MODEL_SETTLE - LOOP_WINDOW:MODEL_SETTLE] + table["timing"]["pulse_centre"]
    both = int(np.sum((np.interp(pulses, data["time"], data["v(en0)"]) > 0.5)
                      & (np.interp(pulses, data["time"], data["v(en3)"]) > 0.5)))
    try:
        spurs = sideband_levels(edges, ref_edges[MODEL_SETTLE - LOOP_WINDOW - 1:MODEL_SETTLE])
    except ValueError as error:
        raise BenchError(f"model settling run {name} sidebands: {error}") from error
    print(f"model settling run {name}: {error:+.2f} ppm, wander {wander:.3f} ps, settled fine "
          f"code {code}, {both} of {LOOP_WINDOW} pulses on both pairs, largest sideband "
          f"{max(spurs.values()):.1f} dBc, {model_sim.seconds[name]:.0f} s for {cycles} cycles",
          flush=True)
    return {"error": error, "wander": wander, "code": code, "response": response,
            "cost": model_sim.seconds[name] / cycles, "both": both, "spurs": spurs}


def correction_sign(response, early, valid, follow):
    """+1 when the ring follows the step and every decision made while it is still off reads early.

    Only the decisions made while the ring is more than SIGN_REACH from its new lock point carry
    a sign. Nearer, the samplers' offsets (about 4 ps at 3 sigma) decide, and the tracking gain
    moves the code by a fraction of an LSB either way.
    """
    count = min(len(early), len(valid), len(response))
    off = np.flatnonzero(np.abs(np.asarray(response[:count])) > SIGN_REACH)
    if off.size == 0 or follow <= 0.1 * STEP:
        return -1
    return 1 if bool(np.all(np.asarray(early)[off] & np.asarray(valid)[off])) else -1


def routing():
    """The routing of the run: "one" pair a pulse once the prediction holds (the product's), or
    "both" pairs on every pulse (CONTROL bit 4), from LOOP_ROUTING."""
    form = os.environ.get("LOOP_ROUTING", "one")
    if form not in ("one", "both"):
        raise BenchError(f"LOOP_ROUTING={form}: not one or both")
    return form


def print_response(figures, source, suffix=""):
    """The figures of one phase response at both ends of its decision bracket."""
    worse = worse_end(figures["ends"])
    print(f"beta_quarter{suffix} = {worse['beta']:.4f}   {source}, worse end of the decision "
          "bracket")
    print(f"pull{suffix}_pct = {worse['pull_pct']:.4f}   {source}, worse end of the decision "
          "bracket")
    print(f"decision_margin{suffix}_ps = {worse['margin_ps']:.3f}   {source}, worse end of the "
          "decision bracket")
    for end_name, end in zip(("early", "late"), figures["ends"]):
        print(f"beta_quarter{suffix}_{end_name} = {end['beta']:.4f}   {source}, {end_name} end")
        print(f"pull{suffix}_{end_name}_pct = {end['pull_pct']:.4f}   {source}, {end_name} end")
        print(f"decision_margin{suffix}_{end_name}_ps = {end['margin_ps']:.3f}   {source}, "
              f"{end_name} end")
        print(f"decision{suffix}_{end_name}_ps = {end['decision_ps']:.3f}   {source}, "
              f"{end_name} end")
    print(f"beta_quarter{suffix}_middle = {figures['beta']:.4f}   {source}, middle of the bracket")
    print(f"lock_range{suffix}_pct = {figures['range_pct']:.4f}   {source}, the same at both ends")
    print(f"lock_early{suffix}_ps = {figures['early_ps']:.3f}   {source}")
    print(f"lock_late{suffix}_ps = {figures['late_ps']:.3f}   {source}")
    print(f"decision{suffix}_ps = {figures['decision_ps']:.3f}   {source}, middle of the bracket")
    print(f"decision_bracket{suffix}_ps = {figures['bracket_ps']:.3f}   {source}")


def two_run(sim):
    """Settling runs in the model fitted at this corner, one at each end of the decision
    bracket, then the transistors started in lock."""
    form = routing()
    both_pairs = form == "both"
    band, fine = preset(sim)
    build_logic(sim)
    tables, alone, both = quarter_table(sim, band, fine, both_pairs)
    figures = both if both_pairs else alone
    names = ("settle_early", "settle_late")
    model_sim = model_simulator(sim)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(model_settle, model_sim, table, band, fine, name, end["pull_pct"],
                            both_pairs)
                for table, name, end in zip(tables, names, figures["ends"])]
        settled = [run.result() for run in runs]

    # start the transistors at the early end, with the code that its model run settled at
    gain = tables[0]["fine_gain"]
    code = settled[0]["code"]
    frequency = tables[0]["f0"] * (1 + gain * (code - fine))
    after_strobe = (figures["ends"][0]["decision_ps"] - figures["strobe_ps"]) * 1e-12
    beta = min(end["beta"] for end in figures["ends"])
    allowed = SETTLED_PS * 1e-12 + REF_PERIOD * abs(gain) / beta
    locked = lock_step(sim, band, code, frequency, after_strobe, allowed, both_pairs)

    # judge the lock against the model at each end
    counts_error = count_error(locked["counts"], LOOP_NUM)
    follow = locked["response"][-1] - locked["response"][0]
    sign = correction_sign(locked["response"], locked["early"], locked["valid"], follow)
    mismatches = [step_mismatch(locked["response"], run["response"]) for run in settled]
    print("cycle after the step: transistors, model at the early end, model at the late end (ps)")
    for n in range(STEP_AFTER):
        print(f"  {n:2d} {locked['response'][n] * 1e12:+8.3f} "
              f"{settled[0]['response'][n] * 1e12:+8.3f} {settled[1]['response'][n] * 1e12:+8.3f}")
    for name, (pct, cycle) in zip(("early", "late"), mismatches):
        print(f"step mismatch against the model at the {name} end: {pct:.2f} % at cycle {cycle}")
    side = int(np.argmax([pct for pct, _ in mismatches]))
    lock = int(np.argmax([abs(run["error"]) for run in settled]))
    wander = int(np.argmax([run["wander"] for run in settled]))
    spur = int(np.argmax([max(run["spurs"].values()) for run in settled]))
    ends = ("early", "late")
    routed = "both pairs on every pulse" if both_pairs else "one pair a pulse"
    model_run = "model settling run at the {} end of the decision bracket, " + routed
    lock_run = f"transistor run started in lock, {routed}"
    fitted = "phase response of A alone at 29/4 on transistors"
    fitted_both = "phase response of A and B together at 29/4 on transistors"

    # print the figures, each with its run
    print("loop_form = 2")
    print(f"loop_routing_both = {int(both_pairs)}   {routed}")
    print(f"freq_error_ppm = {abs(settled[lock]['error']):.3f}   {model_run.format(ends[lock])}")
    print(f"freq_error_early_ppm = {abs(settled[0]['error']):.3f}   {model_run.format('early')}")
    print(f"freq_error_late_ppm = {abs(settled[1]['error']):.3f}   {model_run.format('late')}")
    print(f"phase_wander_ps = {settled[wander]['wander']:.3f}   {model_run.format(ends[wander])}")
    print(f"settled_fine_early = {settled[0]['code']}   {model_run.format('early')}")
    print(f"settled_fine_late = {settled[1]['code']}   {model_run.format('late')}")
    print(f"model_both_pair_pulses = {max(run['both'] for run in settled)}   model settling runs, "
          f"last {LOOP_WINDOW} pulses before the step")
    print(f"model_spur_dbc = {max(settled[spur]['spurs'].values()):.2f}   "
          f"{model_run.format(ends[spur])}, every output edge of the last {LOOP_WINDOW} cycles "
          "before the step")
    print(f"model_s_per_ref_cycle = {max(run['cost'] for run in settled):.3f}   model settling runs")
    print(f"fine_start = {code}   {lock_run}, the early end's settled code")
    print(f"base_drift_ps = {locked['drift'] * 1e12:.3f}   {lock_run}, "
          f"cycle {locked['drift_cycle']}")
    print(f"lock_count_error = {counts_error}   {lock_run}")
    print(f"lock_correction_sign = {sign}   {lock_run}")
    print(f"lock_spur_dbc = {max(locked['spurs'].values()):.2f}   {lock_run}, clk_out edges of "
          "the two patterns before the step (schematic)")
    for offset, level in locked["spurs"].items():
        print(f"lock_spur_{round(offset / 1e8) * 100}mhz_dbc = {level:.2f}   {lock_run} "
              "(schematic)")
    print(f"lock_shortest_period_ps = {locked['shortest_ps']:.2f}   {lock_run}, two patterns "
          "before the step")
    print(f"lock_longest_period_ps = {locked['longest_ps']:.2f}   {lock_run}, two patterns "
          "before the step")
    print(f"step_mismatch_pct = {mismatches[side][0]:.2f}   {lock_run} against the "
          f"{model_run.format(ends[side])}, cycle {mismatches[side][1]}")
    print(f"step_mismatch_early_pct = {mismatches[0][0]:.2f}   against the {model_run.format('early')}")
    print(f"step_mismatch_late_pct = {mismatches[1][0]:.2f}   against the {model_run.format('late')}")
    if both_pairs:
        print_response(both, fitted_both)
        print_response(alone, fitted, "_one")
    else:
        print_response(alone, fitted)
        print_response(both, fitted_both, "_both")
    print(f"decision_after_strobe_ps = {after_strobe * 1e12:.3f}   {fitted}, early end")
    print(f"bench_s = {sum(sim.seconds.values()):.0f}")


def loop_bench(sim):
    form = os.environ.get("LOOP_FORM", "two-run")
    forms = {"two-run": two_run, "whole": whole_loop, "injection": injection.injection_bench}
    if form not in forms:
        raise BenchError(f"LOOP_FORM={form}: not one of {', '.join(forms)}")
    forms[form](sim)


def codes_bench(sim):
    """Free-running codes for 29/4 at this corner, or for CODES_RATIO/4, for the preset tables."""
    text = os.environ.get("CODES_RATIO", str(LOOP_NUM))
    if not text.isdigit() or not 24 <= int(text) <= 40:
        raise BenchError(f"CODES_RATIO={text}: not a ratio of 24 to 40")
    target = int(text) / LOOP_DEN * REF_HZ
    band, fine, frequency = search_codes(sim, target)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ghz = {frequency / 1e9:.6f}")


def sample_at(t, v, instants):
    return np.interp(instants, t, v)


def report_loop(sim, data, band, fine, delay, frequency):
    vdd = sim.corner["vdd"]
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_falls = measure.crossings(t, data["v(ref)"], vdd / 2, "fall")
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    if ref_edges.size < LOOP_WINDOW + 8:
        raise BenchError(f"only {ref_edges.size} reference edges in the loop run")
    start = ref_edges[-(LOOP_WINDOW + 2)]
    error = measure.freq_error_ppm(out_edges, ref_edges, LOOP_NUM, LOOP_DEN, LOOP_WINDOW, start)
    wander = measure.phase_wander_ps(out_edges, ref_edges, 4, start)

    # read the logic at each falling edge of ref
    crossing = np.rint(sample_at(t, data["v(cross1)"], ref_falls) * 2
                       + sample_at(t, data["v(cross0)"], ref_falls)).astype(int)
    agree = sample_at(t, data["v(agree)"], ref_falls) > 0.5
    valid = sample_at(t, data["v(valid)"], ref_falls) > 0.5
    gear = np.zeros(ref_falls.size, dtype=int)
    for k in range(4):
        gear += (sample_at(t, data[f"v(gear{k})"], ref_falls) > 0.5).astype(int) * 2**k
    code = np.zeros(ref_falls.size)
    for k in range(FINE_BITS):
        code += (sample_at(t, data[f"v(fine{k}_in)"], ref_falls) > vdd / 2) * 2**k
    settled = ref_falls > start
    misses = int(np.sum(~(agree & valid)[settled]))
    first = int(np.argmax(valid)) if valid.any() else -1
    print("cycle crossing valid agree gear fine")
    for k in range(ref_falls.size):
        print(f"{k:5d} {crossing[k]:8d} {int(valid[k]):5d} {int(agree[k]):5d} {gear[k]:4d} "
              f"{int(code[k]):4d}")

    # print the figures
    print(f"band_code = {band}")
    print(f"fine_start = {fine}")
    print(f"fine_end = {int(code[-1])}")
    print(f"free_running_ghz = {frequency / 1e9:.6f}")
    print(f"first_crossing = {crossing[first] if first >= 0 else -1}")
    print(f"snapshot_misses = {misses}")
    print(f"freq_error_ppm = {abs(error):.3f}")
    print(f"phase_wander_ps = {wander:.3f}")
    print(f"loop_sim_s = {sim.seconds['loop']:.0f}")


def pilot_bench(sim):
    """Time reference cycles of the whole loop at this corner, one thread."""
    build_logic(sim)
    band, fine = 2**(BAND_BITS - 1), 2**(FINE_BITS - 1)
    for cycles in (1, 3):
        loop_deck(sim, f"pilot{cycles}", band, fine, 1.0e-9, LOOP_PAIRS, cycles)
    cost = (sim.seconds["pilot3"] - sim.seconds["pilot1"]) / 2
    print(f"pilot_s_per_ref_cycle = {cost:.1f}")
    print(f"pilot_s_one_cycle_run = {sim.seconds['pilot1']:.1f}")
