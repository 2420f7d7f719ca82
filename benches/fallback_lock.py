"""Fallback lock bench at 8 from the preset codes"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import model  # noqa: E402
import phase_response  # noqa: E402
from simulator import FINE_TOP, BenchError, Simulator, free_frequency, preset_codes  # noqa: E402
import deck  # noqa: E402
import fit  # noqa: E402

RATIO = 32
FINE_STEP = model.FINE_PROBE // 4

# Model run: injection from the third reference cycle, SETTLE cycles to settle, then the
# 40-cycle window
SETTLE = 200
CYCLES = SETTLE + model.WINDOW + 2


def fine_tuning(code, period, second):
    """Frequency at the preset code from the phase run's period, and the fine slope from one
    free run at a second code, given as (code, frequency)."""
    if not np.isfinite(period) or period <= 0:
        raise BenchError(f"phase run period {period!r} is not a period")
    points = [(code, 1.0 / period), tuple(second)]
    f0, gain, curve = fit.fine_curve(points, code)
    return {"f0": f0, "fine_gain": gain, "fine_curve": curve, "fine_points": points}


def fitted_table(sim, band, code, response, tuning):
    """The model's table from the phase response at the preset codes and the fine tuning."""
    sampler = model.sampler_reading(response)
    series_a, series_ab, curve = model.fit_response(response, sampler["polarity"])

    # The run holds its band, so the band line never enters the model.
    return {
        "corner": sim.corner["corner"], "vdd": sim.corner["vdd"], "band": band, "fine": code,
        "frequency": tuning["f0"], "f0": tuning["f0"], "fine_gain": tuning["fine_gain"],
        "fine_curve": tuning["fine_curve"], "band_period": 0.0, "supply_gain": 0.0,
        "fine_points": tuning["fine_points"], "swing": sampler["swing"], "vcm": sampler["vcm"],
        "polarity": sampler["polarity"], "response_a": series_a, "response_ab": series_ab,
        "curve": curve, "sampler": sampler,
        "timing": {"pulse_centre": sampler["strobe_delay"] - curve["strobe_ps"] * 1e-12,
                   "decision": curve["decision_ps"] * 1e-12},
    }


def lock_figures(edges, ref_edges, window=model.WINDOW):
    """Frequency error against 8 times the reference in ppm and the wander in ps, both over the
    last window reference cycles."""
    reference = measure._edges("ref_edges", ref_edges, minimum=window + 2)
    start = reference[-(window + 2)]
    error = measure.freq_error_ppm(edges, reference, RATIO, 4, window, start)
    wander = measure.phase_wander_ps(edges, reference, 4, start)
    return error, wander


def lock_start(table):
    """Fine code whose free-running frequency the pull of A alone at the decision instant brings
    to 8 x 400 MHz, that frequency, and the ring phase (cycles) at a pulse centre that puts
    A's crossing at the decision instant."""
    decision = table["timing"]["decision"]
    if not np.isfinite(decision):
        raise BenchError(f"decision instant {decision!r} is not a time")
    phase = -decision * model.FALLBACK_TARGET
    pull = float(fit.fourier_eval(table["response_a"], np.array([2 * phase]))[0])
    if not np.isfinite(pull):
        raise BenchError("the fitted phase response gives no pull at the decision instant")
    free = model.FALLBACK_TARGET * (1 - pull / 8)
    code = fit.secant_code(table["fine_points"], free, FINE_TOP)
    return code, free, phase % 1.0


def preset_lock(model_sim, table, start, phase):
    """Tracking RTL at 8 in fallback at the preset band, started at fine code start with the
    ring at phase at the first gated pulse."""
    inject = deck.START + 2 * deck.REF_PERIOD
    run = {"name": "preset_lock", "logic": "track", "ratio": RATIO, "cycles": CYCLES,
           "band": table["band"], "inject_at": inject, "fine_init": start,
           "phase0": deck.phase_zero(table, inject, phase), "max_step": model.COLD_STEP}
    edges, ref_edges, data = deck.run_loop(model_sim, table, run)
    error, wander = lock_figures(edges, ref_edges)
    settled = int(round(float(np.interp(ref_edges[-1], data["time"], data["v(fine)"]))))
    phases = deck.decision_phase(data["time"], data["v(ph)"], table, CYCLES)
    capture = int(np.bincount(deck.capture_point(phases[-model.WINDOW:])).argmax())
    print(f"  preset_lock: fine {start} to {settled}, capture {capture}, {error:+.2f} "
          f"ppm, wander {wander:.3f} ps, {model_sim.seconds['preset_lock']:.0f} s for {CYCLES} "
          "cycles", flush=True)
    return error, wander


def fallback_lock_bench(sim):
    begin = time.time()
    band, code = preset_codes(sim, model.PRESETS, model.FALLBACK_TARGET, FINE_STEP)

    # the phase response of A alone at the preset codes as the model bench takes it, a coarse
    # run and one aimed run, then the fine slope
    # The coarse run alone left the response's peak in a 42 ps gap at ss with the DAC's gate
    # filter, and its fit held the ring with a beta of 0.04, so the model never locked.
    response = phase_response.phase_response(sim, band, code, phase_response.FALLBACK,
                                             model.FALLBACK_TARGET, points=model.RESPONSE_POINTS,
                                             lead=model.RESPONSE_LEAD)
    phase_response.print_table(response)
    second = (code + FINE_STEP, free_frequency(sim, band, code + FINE_STEP))
    tuning = fine_tuning(code, response["period"], second)
    print(f"  fine {code}: {tuning['f0'] / 1e9:.5f} GHz from the phase run, "
          f"{tuning['fine_gain'] * 1e6:.2f} ppm a code", flush=True)
    table = fitted_table(sim, band, code, response, tuning)
    seconds = time.time() - begin

    # Start the model in lock, because the preset code can lie further from 3.2 GHz than the
    # injection holds (1.5 % slow at ff), and a fit to five pulses can leave too small a lock
    # range to pull in from 36 degrees off a crossing (ff).
    offset = tuning["f0"] / model.FALLBACK_TARGET - 1
    start, free, phase = lock_start(table)
    print(f"  preset fine {code} runs {offset * 100:+.3f} % from 8 x 400 MHz, the model starts "
          f"at fine {start} ({(free / model.FALLBACK_TARGET - 1) * 100:+.3f} %, where the pull "
          "at the decision instant brings it to 8 x 400 MHz) with A at the decision instant",
          flush=True)

    # lock the model at the preset band
    folder = sim.folder / "model"
    model_sim = Simulator(dict(sim.corner, dir=folder))
    deck.compile_ring(folder)
    error, wander = preset_lock(model_sim, table, start, phase)

    # print the figures
    curve = table["curve"]
    print(f"fine_lsb_ppm = {tuning['fine_gain'] * 1e6:.2f}")
    print(f"fallback_beta = {curve['beta']:.3f}")
    print(f"decision_after_pulse_ps = {curve['decision_ps']:.2f}")
    print(f"decision_bracket_ps = {curve['bracket_ps'][1] - curve['bracket_ps'][0]:.2f}")
    print(f"model_beta_fallback = {curve['model_beta_a'][1]:.3f}")
    print(f"preset_offset_pct = {offset * 100:.3f}")
    print(f"start_fine = {start}")
    print(f"sampler_polarity_errors = {sum(1 for value in table['polarity'] if value < 0)}")
    print(f"characterisation_s = {seconds:.0f}")
    print(f"freq_error_ppm = {abs(error):.3f}")
    print(f"freq_error_signed_ppm = {error:+.3f}")
    print(f"wander_ps = {wander:.3f}")
    print(f"bench_s = {sum(sim.seconds.values()) + sum(model_sim.seconds.values()):.0f}")
