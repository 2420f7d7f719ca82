#!/usr/bin/env python3
"""Model bench of ocafracmult"""

import contextlib
import io
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
from simulator import (BAND_BITS, FINE_BITS, FINE_TOP, REF_HZ, REF_PERIOD,  # noqa: E402
                       BenchError, Simulator, environment, free_frequency,
                       preset_codes)
import logic_cases  # noqa: E402
import phase_response  # noqa: E402
import sampler_offset  # noqa: E402
import deck  # noqa: E402
import fit  # noqa: E402
import noise  # noqa: E402

FALLBACK_TARGET = 8 * REF_HZ
MIDDLE = 2**(FINE_BITS - 1)
TOP_BAND = 2**BAND_BITS - 1
FINE_PROBE = 256

# Model runs
WINDOW = 40
QUARTER_TARGET = 29 / 4 * REF_HZ
DRIFT = 5e-4
DRIFT_SETTLE = 150
DRIFT_CYCLES = 300
STEP_SETTLE = 200

# The 29/4 runs take a 30 ps step ceiling, which moves the drift wander by 0.03 ps and the step
# response by 0.02 ps at most.
QUARTER_STEP = 30e-12

# Free-running codes for 3.2 GHz at each corner, from `CODES_RATIO=32 python3 benches/bench.py
# codes` (transistors, injection off) at the corners' own wire load. A run at another wire load
# searches its own codes instead. A band four steps slower gives the band line that the
# quarter runs at 29/4 need. The supply is held in every run of this bench, so its gain is left
# at zero here and measured where holdover needs it.
PRESETS = {
    "tt_0p70v_25c": (12, 378, "codes bench at tt_0p70v_25c: 3.20009 GHz"),
    "ss_0p665v_125c": (7, 444, "codes bench at ss_0p665v_125c: 3.20016 GHz"),
    "ff_0p735v_m40c": (22, 334, "codes bench at ff_0p735v_m40c: 3.19989 GHz"),
}
RESPONSE_POINTS = 12

# First pulse 1.55 ns sooner than the phase-response default. At typical this moved the first
# pulse's shift by 0.23 ps and the other four by 0.06 ps at most, well inside the fit's
# leave-one-out error of 1.4 ps.
RESPONSE_LEAD = 2.45e-9
BAND_PROBE = 4

# Cold starts run the sequencer's own band and fine search from reset at window shift 2, with
# the windows a quarter of the product's, then inject and lock. The last fine windows there
# count over 1,024 cycles, so one count is 0.1 % of the frequency, inside the 0.14 to 0.16 % that
# the lock range reaches on the slow side at the corners. At shift 3 a count is 0.2 %. The search
# ends about 3,280 cycles after the start and the lock detector holds about 260 cycles later.
# A capture that moves the crossing after the first window has started costs one more window
# of 256 cycles, and each band move of the bracket check adds about 150 cycles.
COLD_PHASES = (0.0, 0.5, 0.25)
COLD_WINDOW_SHIFT = 2
COLD_CYCLES = 4000

# The random jitter rows are judged at typical alone, so the noise budget runs there only.
NOISE_CORNERS = ("tt_0p70v_25c",)

# In a trial cold start at typical, ceilings of 10, 30 and 100 ps gave the same figures, and 3 ps
# moved the 40-cycle frequency error from -3.36 to +0.71 ppm and the wander from 0.705 to
# 0.657 ps at three times the cost. The tracking dithers the edges by about 0.7 ps, which is
# 7 ppm over the window, so the figure follows any small change of the edges' path.
COLD_STEP = 30e-12


def sampler_reading(response):
    """Polarity of every sampler, the pair swing and the strobe timing, from the pulse runs."""
    period = response["period"]
    lags, reads = response["sampler_lags"], response["sampler_reads"]
    found = fit.decision_fit([lags[:, k] for k in range(6)],
                             [reads[:, k].astype(float) for k in range(6)], period)
    result = {"polarity": found["polarity"], "errors": found["errors"]}

    # take the swing as a sine with each pair's slope at its crossings
    result["swing"] = float(np.mean(response["pair_slopes"]) * period / (2 * math.pi))
    result["vcm"] = float(np.mean(response["pair_levels"]))
    result["strobe_delay"] = float(np.mean(response["ref_strobe_ps"])) * 1e-12
    for k in range(6):
        print(f"  sampler {k}: polarity {result['polarity'][k]:+d}, "
              f"{result['errors'][k]} of {lags.shape[0]} decisions off", flush=True)
    print(f"  pair swing {result['swing'] * 1e3:.0f} mV as a sine, common mode "
          f"{result['vcm'] * 1e3:.0f} mV", flush=True)
    print(f"  strobe {result['strobe_delay'] * 1e12:.1f} ps after ref", flush=True)
    return result


def seeded_offsets(sim):
    """Offsets of six seeded samplers (seeds 1 to 6), one per pair, in volts."""
    saved = sampler_offset.OFFSET_SEEDS
    sampler_offset.OFFSET_SEEDS = 6
    captured = io.StringIO()
    try:
        with contextlib.redirect_stdout(captured):
            sampler_offset.sampler_offset_bench(sim)
    finally:
        sampler_offset.OFFSET_SEEDS = saved
    found = re.findall(r"^seed (\d+): offset (\S+) mV", captured.getvalue(), re.MULTILINE)
    if len(found) != 6:
        raise BenchError(f"seeded sampler run gave {len(found)} of 6 offsets")
    offsets = [float(value) * 1e-3 for _, value in found]
    print("  seeded offsets, pairs 0 to 5: "
          + " ".join(f"{value * 1e3:+.1f}" for value in offsets) + " mV", flush=True)
    return offsets


def fit_response(result, polarity):
    """Phase response of A alone as a series of twice the ring phase, the timing, and the
    series the model takes, matched through its rate form at the decision instant."""
    period_ps = result["period"] * 1e12
    crossing = np.asarray(result["crossing_ps"], dtype=float)
    shifts = np.asarray(result["shift_ps"], dtype=float) / period_ps
    series_a = fit.fourier_fit((-2 * crossing / period_ps) % 1.0, shifts)

    # add A alone at both pairs for A and B together
    grid = np.arange(48) / 48
    together = fit.fourier_eval(series_a, grid / 2) + fit.fourier_eval(series_a, grid / 2 - 0.5)
    series_ab = fit.fourier_fit(grid, together)
    points = {"A alone": ((-2 * crossing / period_ps) % 1.0, shifts), "A and B": (grid, together)}

    # refuse a fit that nearly stops the model's ring during a pulse
    width = float(np.mean(result["width_ps"])) * 1e-12
    slowest = [fit.check_rate(series, width, result["period"], name)
               for series, name in ((series_a, "A alone"), (series_ab, "A and B"))]
    print(f"  fit of A alone: penalty weight {series_a['weight']:.1e}, leave-one-out error "
          f"{series_a['loo_error'] * period_ps:.2f} ps, slowest rate in a pulse {slowest[0]:.2f} "
          f"(A alone) and {slowest[1]:.2f} (A and B)", flush=True)

    # flip the deciding sampler's answers where its polarity is reversed
    crossed = np.asarray(result["crossed"], dtype=bool)
    if polarity[0] < 0:
        crossed = ~crossed
    moved = crossing - np.asarray(result["shift_ps"], dtype=float)
    low = float(np.max(moved[crossed], initial=-np.inf))
    high = float(np.min(moved[~crossed], initial=np.inf))
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise BenchError(f"the deciding sampler gives no decision instant ({low:+.1f} to "
                         f"{high:+.1f} ps)")
    decision = (low + high) / 2
    bracket = (low, high)

    # Take beta and the pull from the fitted curve, which is smooth where the pulses are sparse.
    where = (-2 * decision / period_ps) % 1.0
    beta = float(-2 * fit.fourier_slope(series_a, where))
    beta_ab = float(-4 * fit.fourier_slope(series_ab, (-4 * decision / period_ps) % 1.0))
    pull = float(fit.fourier_eval(series_a, where) * period_ps)
    early, late, height = phase_response.lock_region(crossing, result["shift_ps"],
                                                     result["span_ps"])
    print(f"  decision {decision:+.1f} ps after the pulse centre ({low:+.1f} to {high:+.1f} ps), "
          f"lock region {early:+.1f} to {late:+.1f} ps, "
          f"beta there {beta:.2f}", flush=True)

    # match both series through the model's rate form at the decision instant
    matched = {}
    for name, series, order in (("A alone", series_a, 2), ("A and B", series_ab, 4)):
        at = (-order * decision / period_ps) % 1.0
        try:
            found, harmonic = fit.matched_series(series, width, deck.PULSE_EDGE,
                                                 result["period"], at, *points[name],
                                                 order=order)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from error
        before = fit.rate_form_beta(series, width, deck.PULSE_EDGE, result["period"], at,
                                    order=order)
        after = fit.rate_form_beta(found, width, deck.PULSE_EDGE, result["period"], at,
                                   order=order)
        print(f"  {name}: the model's rate form gives beta {before:.3f} before matching and "
              f"{after:.3f} after (harmonic {harmonic})", flush=True)
        matched[name] = (found, before, after)
    shifts_ps = np.asarray(result["shift_ps"], dtype=float)
    return matched["A alone"][0], matched["A and B"][0], {
        "decision_ps": decision, "bracket_ps": bracket, "beta": beta, "beta_ab": beta_ab,
        "pull_ps": float(pull),
        "lock_early_ps": early, "lock_late_ps": late, "lock_height_ps": height,
        "shift_low_ps": float(np.min(shifts_ps)), "shift_high_ps": float(np.max(shifts_ps)),
        "strobe_ps": float(np.mean(result["strobe_ps"])),
        "width_ps": float(np.mean(result["width_ps"])),
        "fit_a": series_a, "fit_ab": series_ab,
        "model_beta_a": (matched["A alone"][1], matched["A alone"][2]),
        "model_beta_ab": (matched["A and B"][1], matched["A and B"][2])}


def characterise(sim):
    """What the model needs at this corner, measured on transistors."""
    begin = time.time()
    band, code = preset_codes(sim, PRESETS, FALLBACK_TARGET, FINE_PROBE // 4)

    # Run the four free runs side by side, because they are independent.
    codes = [(band, fine) for fine in (code - FINE_PROBE // 4, code, code + FINE_PROBE // 4)]
    codes.append((band + BAND_PROBE, code))
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        found = list(pool.map(lambda pair: free_frequency(sim, *pair), codes))
    points = [(fine, frequency) for (_, fine), frequency in zip(codes[:3], found[:3])]
    frequency = points[1][1]
    f0, fine_gain, fine_curve = fit.fine_curve(points, code)
    slope, _ = fit.band_period([(band, frequency), (band + BAND_PROBE, found[3])])
    supply_gain = 0.0
    offsets = seeded_offsets(sim)
    response = phase_response.phase_response(sim, band, code, phase_response.FALLBACK, frequency,
                                             points=RESPONSE_POINTS, lead=RESPONSE_LEAD)
    phase_response.print_table(response)
    sampler = sampler_reading(response)
    series_a, series_ab, curve = fit_response(response, sampler["polarity"])
    seconds = time.time() - begin
    table = {
        "corner": sim.corner["corner"], "vdd": sim.corner["vdd"], "band": band, "fine": code,
        "frequency": frequency, "f0": f0, "fine_gain": fine_gain, "fine_curve": fine_curve,
        "band_period": slope * f0, "supply_gain": supply_gain, "fine_points": points,
        "swing": sampler["swing"], "vcm": sampler["vcm"], "polarity": sampler["polarity"],
        "seeded_offsets": offsets, "response_a": series_a, "response_ab": series_ab,
        "curve": curve, "sampler": sampler,
        "timing": {"pulse_centre": sampler["strobe_delay"] - curve["strobe_ps"] * 1e-12,
                   "decision": curve["decision_ps"] * 1e-12},
    }

    # print the fitted figures
    print(f"fine_lsb_ppm = {fine_gain * 1e6:.2f}")
    print(f"fallback_beta = {curve['beta']:.3f}")
    print(f"fallback_pull_pct = {100 * curve['pull_ps'] * 1e-12 / REF_PERIOD:.3f}")
    print(f"decision_after_pulse_ps = {curve['decision_ps']:.2f}")
    print(f"model_beta_fallback_plain = {curve['model_beta_a'][0]:.3f}")
    print(f"model_beta_fallback = {curve['model_beta_a'][1]:.3f}")
    print(f"model_beta_quarter_plain = {curve['model_beta_ab'][0]:.3f}")
    print(f"model_beta_quarter = {curve['model_beta_ab'][1]:.3f}")
    print(f"sampler_polarity_errors = {sum(1 for value in sampler['polarity'] if value < 0)}")
    print(f"characterisation_s = {seconds:.0f}")
    return table


def model_codes(table, target):
    """Band and fine code of the model nearest a target, the code kept near mid range."""
    best = None
    for band in range(TOP_BAND + 1):
        scale = target * (1 + table["band_period"] * (band - table["band"])) / table["f0"]
        code = table["fine"] + (scale - 1) / table["fine_gain"]
        if 0 <= code <= FINE_TOP and (best is None or abs(code - MIDDLE) < abs(best[1] - MIDDLE)):
            best = (band, code)
    if best is None:
        raise BenchError(f"the model reaches no code for {target / 1e9:.3f} GHz")
    return best[0], int(round(best[1]))


def edge_offsets(edges, ref_edges):
    """Last ring edge before each reference edge, less that edge, in ps."""
    return (measure.edge_before(edges, ref_edges) - ref_edges) * 1e12


def cold_run(phase0, library):
    """The whole logic from reset, started by a write of the window shift and then of start."""
    writes = logic_cases.writes_for([(logic_cases.WINDOW, COLD_WINDOW_SHIFT),
                                     (logic_cases.CONTROL, logic_cases.START)])
    return {"name": f"cold_{int(round(phase0 * 100)):02d}", "logic": "ctrl",
            "cycles": COLD_CYCLES, "phase0": phase0, "writes": writes, "library": library,
            "output_select": True, "raw": True, "max_step": COLD_STEP}


def cold_start(sim, table, phase0, library):
    """Start at 8 in fallback from reset, the ring at phase0, through the sequencer's own search.

    Returns the searched codes, the frequency error and wander over the last 40 cycles, the
    capture point and the cycle where the lock detector first held.
    """
    run = cold_run(phase0, library)
    name = run["name"]
    edges, ref_edges, data = deck.run_loop(sim, table, run)
    waves = logic_cases.case_waves(data, edges, ref_edges, None)

    # codes of the search, read just before injection turns on
    if np.any(waves.data["v(cal_failed)"] > 0.5):
        raise BenchError(f"{name}: the search set cal_failed")
    gate = waves.rises("v(gate)")
    if gate.size == 0:
        raise BenchError(f"{name}: injection never turned on in {COLD_CYCLES} cycles")
    codes = (waves.code("band", gate[0] - 1e-9), waves.code("fine", gate[0] - 1e-9))

    # lock figures over the last cycles
    start = ref_edges[-(WINDOW + 2)]
    error = measure.freq_error_ppm(edges, ref_edges, 32, 4, WINDOW, start)
    wander = measure.phase_wander_ps(edges, ref_edges, 4, start)
    phases = deck.decision_phase(data["time"], data["v(ph)"], table, run["cycles"])
    capture = int(np.bincount(deck.capture_point(phases[-WINDOW:])).argmax())
    flags = waves.flag("v(locked)", ref_edges)
    locked = int(np.argmax(flags)) if flags.any() else -1
    if not flags[-1]:
        print(f"  {name}: the lock detector does not hold at the end of the run", flush=True)
    seconds = sim.seconds[name]
    print(f"  {name}: search found band {codes[0]}, fine {codes[1]}, injection at cycle "
          f"{logic_cases.cycle_of(gate[0])}, capture {capture}, lock at cycle {locked}, "
          f"{error:+.2f} ppm, wander {wander:.3f} ps, {seconds:.0f} s for {run['cycles']} cycles",
          flush=True)
    return {"codes": codes, "error": error, "wander": wander, "capture": capture,
            "locked": locked, "cost": seconds / run["cycles"]}


def lock_range(table):
    """Free-running offsets from 8 x 400 MHz that injection on A alone holds, from the lowest
    and highest measured shift."""
    curve = table["curve"]
    return (-curve["shift_high_ps"] * 1e-12 / REF_PERIOD,
            -curve["shift_low_ps"] * 1e-12 / REF_PERIOD)


def searched_offset(sim, table, band, fine):
    """Free-running offset of searched codes from 8 x 400 MHz.

    Inside the characterised band and fine span the model's own tuning holds. Elsewhere the
    model extrapolates its band line and fine curve, so the codes are run on transistors.
    """
    measured = [code for code, _ in table["fine_points"]]
    if band == table["band"] and min(measured) <= fine <= max(measured):
        return logic_cases.ring_hz(table, band, fine) / FALLBACK_TARGET - 1, "model"
    print(f"  band {band}, fine {fine} lies outside the characterised span, so it is run on "
          "transistors", flush=True)
    return free_frequency(sim, band, fine) / FALLBACK_TARGET - 1, "transistors"


def search_margins(sim, table, results):
    """Margin of every searched code pair inside the lock range, in % of 8 x 400 MHz."""
    low, high = lock_range(table)
    margins = {}
    for codes in sorted({result["codes"] for result in results}):
        offset, source = searched_offset(sim, table, *codes)
        margins[codes] = min(offset - low, high - offset) * 100
        print(f"  band {codes[0]}, fine {codes[1]}: {offset * 100:+.3f} % from 8 x 400 MHz "
              f"({source}), lock range {low * 100:+.3f} to {high * 100:+.3f} %, margin "
              f"{margins[codes]:+.3f} %", flush=True)
    return margins


def quarter_start(table):
    """Free-running target at 29/4 that the pull of A and B at the decision instant brings back."""
    theta = -table["timing"]["decision"] * QUARTER_TARGET
    pull = float(fit.fourier_eval(table["response_ab"], np.array([4 * theta]))[0])
    return QUARTER_TARGET * (1 - pull / (29 / 4))


def quarter_run(sim, table, name, cycles, drift=None, step=None, offsets=None):
    """Tracking loop at 29/4 from the model's own codes, started 36 degrees off a crossing."""
    band, code = model_codes(table, quarter_start(table))
    inject = deck.START + 2 * deck.REF_PERIOD
    run = {"name": name, "logic": "track", "ratio": 29, "cycles": cycles, "band": band,
           "inject_at": inject, "fine_init": code,
           "phase0": deck.phase_zero(table, inject, 0.1), "drift": drift, "step": step,
           "offsets": offsets, "max_step": QUARTER_STEP}
    return deck.run_loop(sim, table, run)


def drift_run(sim, table):
    """Edge wander at 29/4 with the seeded offsets and a slow drift of the free-running ring."""
    period = deck.REF_PERIOD
    begin = deck.START + DRIFT_SETTLE * period
    length = DRIFT_CYCLES * period
    drift = [(0.0, 0.0), (begin, 0.0), (begin + length / 4, DRIFT),
             (begin + 3 * length / 4, -DRIFT), (begin + length, 0.0)]
    edges, ref_edges, _ = quarter_run(sim, table, "drift", DRIFT_SETTLE + DRIFT_CYCLES,
                                      drift=drift, offsets=table["seeded_offsets"])
    wander = measure.phase_wander_ps(edges, ref_edges, 4, begin)
    offsets = edge_offsets(edges, ref_edges[ref_edges >= begin])
    spread = max(np.ptp(offsets[k::4]) for k in range(4))
    print(f"drift_wander_ps = {wander:.3f}")
    print(f"drift_edge_pp_ps = {spread:.3f}")


def phase_step_response(sim, table, step_ps=20.0, settle=STEP_SETTLE, after=10):
    """Edge position against the reference for the cycles after a reference phase step.

    The model settles at 29/4 in quarter mode, then every reference edge from cycle settle on
    comes step_ps later. Returns the positions of the last ring edge before each of the next
    after reference edges, in ps, relative to the settled position of the same quarter pattern
    (so 0 before the step, and -step_ps if the ring did not follow at all).
    """
    cycles = settle + after + 2
    edges, ref_edges, _ = quarter_run(sim, table, "step", cycles, step=(settle, step_ps * 1e-12))
    offsets = edge_offsets(edges, ref_edges)
    if not np.all(np.isfinite(offsets[settle - 4:settle + after])):
        raise BenchError("step run: a reference edge has no ring edge before it")
    base = offsets[settle - 4:settle]
    return np.array([offsets[settle + n] - base[n % 4] for n in range(after)])


def model_runs(sim, table):
    """Cold starts, drift run, phase step and cost of the behavioural loop."""
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    deck.compile_ring(folder)
    print("  vlnggen ctrl_model ...", flush=True)
    library = deck.compile_ctrl_library(folder / "logic")

    # start cold towards both capture points
    results = []
    for phase0 in COLD_PHASES:
        results.append(cold_start(model_sim, table, phase0, library))
        if len({result["capture"] for result in results}) == 2:
            break
    margins = search_margins(sim, table, results)
    captures = sorted({result["capture"] for result in results})
    print(f"fallback_captures_seen = {len(captures)}")
    print(f"fallback_freq_error_ppm = {max(abs(result['error']) for result in results):.3f}")
    print(f"fallback_wander_ps = {max(result['wander'] for result in results):.3f}")
    cycles = [result["locked"] for result in results]
    print(f"fallback_lock_cycle = {max(cycles) if min(cycles) >= 0 else -1}")
    print(f"cold_search_margin_pct = {min(margins.values()):.3f}")
    print(f"model_s_per_ref_cycle = {max(result['cost'] for result in results):.3f}")

    # drift with the seeded offsets, then step the reference
    drift_run(model_sim, table)
    response = phase_step_response(model_sim, table)
    print("cycle after 20 ps step: edge position, ps")
    for n, value in enumerate(response):
        print(f"  {n:2d} {value:+8.3f}")
    print(f"bench_s = {sum(sim.seconds.values()) + sum(model_sim.seconds.values()):.0f}")


def noise_budget(sim, table):
    """Random jitter estimate of both modes from ISF kicks and .noise, on this bench's table."""
    curve = table["curve"]
    modes = [noise.Mode("fallback", FALLBACK_TARGET, 8, curve["beta"],
                        "fallback_beta, transistor phase response of A alone"),
             noise.Mode("quarter", QUARTER_TARGET, 29 / 4, curve["beta"],
                        "transistor phase response of A alone, the one pair that each pulse "
                        "reaches in quarter lock")]
    codes = {"fallback": (table["band"], table["fine"], table["frequency"]),
             "quarter": (*model_codes(table, QUARTER_TARGET), None)}
    print(f"noise budget: fallback at band {codes['fallback'][0]}, fine {codes['fallback'][1]}; "
          f"quarter at band {codes['quarter'][0]}, fine {codes['quarter'][1]} (this bench's "
          "tuning table)", flush=True)
    print(f"noise_beta_quarter = {curve['beta']:.3f}", flush=True)
    print(f"noise_beta_both = {curve['beta_ab']:.3f}", flush=True)

    def factory(name):
        return Simulator(dict(sim.corner, dir=sim.folder / f"noise_{name}"))

    results, seconds, wall = noise.budget(factory, modes, codes)
    noise.write_json(sim.folder / "noise_budget.json", results, modes)
    noise.report(results, modes)
    print(f"noise_s = {seconds:.0f} (ngspice, {wall:.0f} s of wall time on {noise.WORKERS} "
          "threads)")


def model_bench(sim):
    table = characterise(sim)
    (sim.folder / "model_fit.json").write_text(json.dumps(table, indent=1, default=json_value))
    if sim.corner["corner"] in NOISE_CORNERS:
        noise_budget(sim, table)
    else:
        print(f"noise budget: not run at {sim.corner['corner']} (the jitter rows are judged at "
              "typical only)")
    model_runs(sim, table)


def json_value(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"cannot write {type(value).__name__}")


def main():
    try:
        sim = Simulator(environment())
        model_bench(sim)
    except (BenchError, ValueError, deck.ModelError, noise.NoiseError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
