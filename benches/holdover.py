"""Holdover bench at 29/4"""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import bands
import logic_cases
import loop
import measure
import phase_response
from simulator import REF_HZ, REF_PERIOD, ROOT, BenchError, Simulator

sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import fit  # noqa: E402

RATIO = 29
TARGET = RATIO / 4 * REF_HZ
STEPS = (+1, -1)
SUPPLY_STEP = 0.01
SUPPLY_RAMP = 1e-9

# Quarter phase response: 5 coarse pulses, then 3 that split the coarse decision bracket in
# four, the first pulse of each run 2.45 ns after the start. With two, the bracket at ff stayed
# 9 ps wide.
RESPONSE_POINTS = 10
RESPONSE_LEAD = 2.45e-9

# Model runs: a preset at 29/4 with the lock window an eighth of the product's, the reference
# gone from cycle LOSS_CYCLE on, and 10 us of hold after the first missing edge
WINDOW_SHIFT = 3
LOSS_CYCLE = 500
HOLD = 10e-6
CAPTURE_PHASE = 0.06
LOCK_PPM = 20.0
LOCK_WINDOW = 40

# After the loss the ring phase has a constant rate between the supply ramp's and the code's
# breakpoints, which trap integrates exactly, so the ceiling reaches the frequency figure only
# through refmon's div_clk samples (each up to one step late) and the lock before the loss. It
# stays under one ring cycle, because the edges are read from the phase between time points.
MAX_STEP = 250e-12

# The output frequency is read over 29 output periods (one reference period at the target),
# sliding one edge at a time. That is short against refmon's detection delay (about 25 ns), so
# the cycles between the loss and the hold count at their full error.
WINDOW_EDGES = 29


def window_errors(edges, target, begin, end, count=WINDOW_EDGES):
    """Relative frequency error against target over every count output periods in [begin, end].

    Returns the start time of every window and its error. The output must run through the
    whole span with no missing period.
    """
    times = measure._edges("edges", edges, minimum=2)
    target = measure._number("target", target)
    begin, end = measure._number("begin", begin), measure._number("end", end)
    if target <= 0 or end <= begin:
        raise ValueError("target must be positive and the span must not be empty")
    if int(count) != count or count < 1:
        raise ValueError(f"window of {count} periods")
    count = int(count)
    inside = times[(times >= begin) & (times <= end)]
    if inside.size < count + 1:
        raise ValueError(f"{inside.size} output edges in the span, {count + 1} needed")
    if inside[0] - begin > 2 / target or end - inside[-1] > 2 / target:
        raise ValueError("output edges do not cover the span")
    if np.max(np.diff(inside)) > 2 / target:
        raise ValueError("an output period inside the span is over twice the target's")
    rates = count / (inside[count:] - inside[:-count])
    return inside[:-count], rates / target - 1


def worst(errors):
    """The error of largest magnitude, with its sign."""
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need a list of finite errors")
    return float(values[np.argmax(np.abs(values))])


def ring_tuning(sim, band, fine):
    """Ring with its pair loads at the preset codes: a fine step up, and both supplies.

    The fine step is upwards because the quarter pull is negative at every corner, so the
    tracked code lies above the preset.

    Every run takes one time step (bands.one_step_frequencies).
    """
    period = 1 / TARGET
    runs = [("tune_mid", fine, 1.0), ("tune_high", fine + loop.FINE_STEP, 1.0),
            ("supply_up", fine, 1 + SUPPLY_STEP),
            ("supply_down", fine, 1 - SUPPLY_STEP)]
    found, step = bands.one_step_frequencies(sim, runs, period, band)

    nominal = found["tune_mid"]
    vdd = sim.corner["vdd"]
    sensitivity = {sign: measure.supply_sensitivity(nominal, found[name], vdd,
                                                    vdd * (1 + sign * SUPPLY_STEP))
                   for sign, name in ((+1, "supply_up"), (-1, "supply_down"))}
    _, gain, curve = fit.fine_curve([(fine, nominal), (fine + loop.FINE_STEP, found["tune_high"])],
                                    fine)
    print(f"ring at band {band}: {nominal / 1e9:.5f} GHz at fine {fine}, {gain * 100:.4f} % a "
          f"code, supply {sensitivity[+1]:.3f} %/% up and {sensitivity[-1]:.3f} %/% down, "
          f"{step * 1e12:.2f} ps step", flush=True)
    return {"nominal": nominal, "gain": gain, "curve": curve, "sensitivity": sensitivity}


def model_frequency(table, code):
    offset = code - table["fine"]
    return table["f0"] * (1 + table["fine_gain"] * offset + table["fine_curve"] * offset**2)


def hold_run(model_sim, table, band, fine, sign, library, end=""):
    """The whole logic preset at 29/4, then the reference removed and the supply stepped."""
    vdd = table["vdd"]
    writes = logic_cases.preset_writes(RATIO, (band, fine), WINDOW_SHIFT)
    phase0 = logic_cases.preset_phase0(table, logic_cases.preset_cycle(writes), band, fine,
                                       CAPTURE_PHASE)
    hold_cycles = int(np.ceil(HOLD / REF_PERIOD)) + 2
    cycles = LOSS_CYCLE + hold_cycles
    gaps = [(LOSS_CYCLE, hold_cycles + 1)]

    # step the supply where the gap begins, while ref, pulse and strobe are low
    begin = deck.gap_window(gaps)[1][0]
    stepped = vdd * (1 + sign * SUPPLY_STEP)
    run = {"name": f"hold_{'up' if sign > 0 else 'down'}{end}", "logic": "ctrl", "cycles": cycles,
           "phase0": phase0, "writes": writes, "gaps": gaps, "library": library,
           "supply": [(0.0, vdd), (begin, vdd), (begin + SUPPLY_RAMP, stepped)],
           "max_step": MAX_STEP, "output_select": True, "raw": True}
    stepped_table = dict(table, supply_gain=table["supply_gains"][sign])
    ring, ref_edges, data = deck.run_loop(model_sim, stepped_table, run)
    waves = logic_cases.case_waves(data, ring, ref_edges, gaps)
    print(f"  {run['name']}: {model_sim.seconds[run['name']]:.0f} s for {cycles} cycles",
          flush=True)
    return waves


def read_hold(waves, table, fine, sign):
    """Lock before the loss, the codes through it, and the error windows after it."""
    last = logic_cases.edge_time(LOSS_CYCLE - 1)
    loss = logic_cases.edge_time(LOSS_CYCLE)

    # The last edge's own tracking update lands about 55 ps after it through the bridges.
    settled = last + REF_PERIOD / 2
    name = f"{'+' if sign > 0 else '-'}1 % step"

    # locked in quarter mode and released before the loss
    start = waves.ref_edges[LOSS_CYCLE - LOCK_WINDOW - 2]
    locked_error = measure.freq_error_ppm(waves.ring, waves.ref_edges, RATIO, 4, LOCK_WINDOW,
                                          start)
    flags = {flag: waves.flag(f"v({flag})", last) for flag in
             ("locked", "sel0", "gate", "quarter_failed", "cal_failed", "ref_lost")}
    wanted = {"locked": True, "sel0": True, "gate": True, "quarter_failed": False,
              "cal_failed": False, "ref_lost": False}
    wrong = [flag for flag in wanted if flags[flag] != wanted[flag]]

    # check the last two pulses went to A and B, one pair each
    routes = [(waves.flag("v(en0)", when), waves.flag("v(en3)", when))
              for when in (last - REF_PERIOD - 0.1e-9, last - 0.1e-9)]
    if sorted(routes) != [(False, True), (True, False)]:
        wrong.append("en0 and en3")
    if wrong or abs(locked_error) > LOCK_PPM:
        raise BenchError(f"{name}: not in quarter lock before the loss (flags {', '.join(wrong)} "
                         f"wrong, {locked_error:+.2f} ppm)")

    # the hold: flagged, injection off, output kept on the ring
    lost = [when for when in waves.rises("v(ref_lost)") if when > settled]
    gate_off = [when for when in waves.falls("v(gate)") if when > settled]
    if not lost or not gate_off:
        raise BenchError(f"{name}: the loss was not flagged or the gate stayed on")
    after = waves.time > last
    if not np.all(waves.select()[after]):
        raise BenchError(f"{name}: the output left the ring after the loss")

    # codes: tracked at the first lock and at the loss, then held with the recorded pull dropped
    at_lock = waves.code("fine", waves.rises("v(locked)")[0] + REF_PERIOD)
    at_loss = waves.code("fine", settled)
    changes = waves.time[1:][np.diff(waves.data["v(fine)"]) != 0]
    changes = changes[changes > settled]
    if changes.size > 1:
        raise BenchError(f"{name}: the fine code changed {changes.size} times after the loss")
    held_at = changes[0] if changes.size else lost[0]
    held = waves.code("fine", held_at + 1e-9)
    pull_codes = at_loss - held

    # error windows over the 10 us, before and after the held code took over
    starts, errors = window_errors(waves.ring, TARGET, loss, loss + HOLD)
    unheld = errors[starts < held_at]
    held_errors = errors[starts >= held_at]
    if unheld.size == 0 or held_errors.size == 0:
        raise BenchError(f"{name}: the hold took over outside the measured span")

    # budget terms of the held error
    supply = table["supply_gains"][sign] * sign * SUPPLY_STEP
    tracking = model_frequency(table, held) / model_frequency(table, fine) - 1
    residual = model_frequency(table, fine) / TARGET - 1
    carried = model_frequency(table, at_loss) / TARGET - 1
    result = {"error": worst(errors), "unheld": worst(unheld), "held": worst(held_errors),
              "supply": supply, "tracking": tracking, "residual": residual, "carried": carried,
              "locked_ppm": locked_error, "at_lock": at_lock, "at_loss": at_loss, "held_code": held,
              "pull_codes": pull_codes, "lost_after": lost[0] - last,
              "held_after": held_at - last}
    print(f"  {name}: {locked_error:+.2f} ppm in lock, fine {at_lock} at lock, {at_loss} at the "
          f"loss, {held} held (pull {pull_codes:+d} codes) "
          f"{result['held_after'] * 1e9:.1f} ns after the last edge", flush=True)
    print(f"  {name}: largest error {result['error'] * 100:+.3f} %, before the hold "
          f"{result['unheld'] * 100:+.3f} % (tracked code {carried * 100:+.3f} % off at the old "
          f"supply), held {result['held'] * 100:+.3f} % (supply {supply * 100:+.3f} %, tracking "
          f"{tracking * 100:+.3f} %, pull residual {residual * 100:+.3f} %) (model)", flush=True)
    return result


def holdover_bench(sim):
    band, fine = loop.preset(sim)

    # ring table and supply sensitivity near 29/4, then the phase responses of A alone and of
    # A and B together side by side
    tuning = ring_tuning(sim, band, fine)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(loop.alone_response, sim, band, fine, tuning["nominal"],
                            RESPONSE_POINTS, RESPONSE_LEAD),
                pool.submit(phase_response.phase_response, sim, band, fine, loop.BOTH,
                            tuning["nominal"], points=RESPONSE_POINTS, lead=RESPONSE_LEAD)]
        response, response_both = [run.result() for run in runs]
    phase_response.print_table(response)
    phase_response.print_table(response_both)
    series, figures = loop.quarter_fit(response, order=2)
    series_both, _ = loop.quarter_fit(response_both, order=4)

    # model runs with the whole logic at each end of the decision bracket, each sign of the step
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    print("  vlnggen ctrl_model ...", flush=True)
    library = deck.compile_ctrl_library(folder / "logic")
    deck.compile_ring(folder)
    fitted = loop.rate_form_series(series, response, order=2)
    fitted_both = loop.rate_form_series(series_both, response_both, order=4)
    ends = {}
    for name, end in zip(("early", "late"), figures["ends"]):
        series_end = loop.model_series(series, fitted, response, end["decision_ps"], order=2)
        both_end = loop.model_series(series_both, fitted_both, response_both, end["decision_ps"],
                                     order=4)
        table = loop.quarter_model(sim, band, fine, 1 / response["period"], tuning["gain"],
                                   tuning["curve"], response, series_end, both_end, end)
        table["supply_gains"] = tuning["sensitivity"]
        print(f"model at the {name} end ({end['decision_ps']:+.2f} ps): {table['f0'] / 1e9:.5f} "
              f"GHz at fine {fine} on the whole top, {(table['f0'] / TARGET - 1) * 100:+.4f} % "
              "against 29/4", flush=True)
        ends[name] = {}
        for sign in STEPS:
            waves = hold_run(model_sim, table, band, fine, sign, library, f"_{name}")
            ends[name][sign] = read_hold(waves, table, fine, sign)

    # keep the end with the larger error
    def largest(runs):
        return abs(worst([runs[+1]["error"], runs[-1]["error"]]))

    worse = max(ends, key=lambda name: largest(ends[name]))
    up, down = ends[worse][+1], ends[worse][-1]
    run = f"model at the {worse} end of the decision bracket"

    # print the figures, each with its run
    print(f"error_pct = {largest(ends[worse]) * 100:.4f}   {run}")
    for name in ends:
        print(f"error_{name}_pct = {largest(ends[name]) * 100:.4f}   model at the {name} end")
    print(f"error_up_pct = {up['error'] * 100:.4f}   {run}")
    print(f"error_down_pct = {down['error'] * 100:.4f}   {run}")
    print(f"held_error_pct = {abs(worst([up['held'], down['held']])) * 100:.4f}   {run}")
    print(f"unheld_error_pct = {abs(worst([up['unheld'], down['unheld']])) * 100:.4f}   {run}")
    ring = "ring runs on transistors at the preset codes"
    print(f"supply_sens = {max(abs(value) for value in tuning['sensitivity'].values()):.4f}   "
          f"{ring}")
    print(f"supply_sens_up = {tuning['sensitivity'][+1]:.4f}   {ring}")
    print(f"supply_sens_down = {tuning['sensitivity'][-1]:.4f}   {ring}")
    measured = "phase response of A alone at 29/4 on transistors"
    for name, end in zip(("early", "late"), figures["ends"]):
        print(f"pull_{name}_pct = {end['pull_pct']:.4f}   {measured}, {name} end")
        print(f"beta_quarter_{name} = {end['beta']:.4f}   {measured}, {name} end")
        print(f"decision_{name}_ps = {end['decision_ps']:.3f}   {measured}, {name} end")
    print(f"decision_bracket_ps = {figures['bracket_ps']:.3f}   {measured}")
    print(f"supply_term_up_pct = {up['supply'] * 100:.4f}   {run}")
    print(f"supply_term_down_pct = {down['supply'] * 100:.4f}   {run}")
    print(f"tracking_pct = {worst([up['tracking'], down['tracking']]) * 100:.4f}   {run}")
    print(f"pull_residual_pct = {up['residual'] * 100:.4f}   {run}")
    print(f"carried_pct = {up['carried'] * 100:.4f}   {run}")
    print(f"pull_codes = {up['pull_codes']}   {run}")
    print(f"held_after_ns = {max(up['held_after'], down['held_after']) * 1e9:.2f}   {run}")
    print(f"bench_s = {sum(sim.seconds.values()) + sum(model_sim.seconds.values()):.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"processor_s = {usage.ru_utime + usage.ru_stime:.0f}")
