#!/usr/bin/env python3
"""Injection lock region and decision instant at 29/4"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase_response as pr  # noqa: E402
from simulator import REF_HZ, REF_PERIOD, BenchError, Simulator, environment, search_codes  # noqa: E402

RATIO = 29 / 4

# Dense run window around the lock region and the flip, in ps of crossing position
WINDOW_MARGIN = 6.0
FALLBACK_WINDOW = 12.0
FALLBACK_DENSE = 12


def describe(label, result, instant):
    """Lock region, beta and pull of one phase response, with the decision instant given."""
    x, s, span = result["crossing_ps"], result["shift_ps"], result["span_ps"]
    early, late, height = pr.lock_region(x, s, span)
    # A alone meets a crossing every half period, so its points lie twice as far apart
    beta = pr.slope_at(x, s, span, instant, reach=span / 8)
    pull = float(pr.shift_at(x, s, span, instant)) * 1e-12 / REF_PERIOD * 100
    print(f"{label}: lock region {early:.2f} to {late:.2f} ps, height {height:.3f} ps, "
          f"beta {beta:.3f} at {instant:.2f} ps, pull {pull:+.4f} %", flush=True)
    return {"early": early, "late": late, "range_pct": height * 1e-12 / REF_PERIOD * 100,
            "beta": beta, "pull_pct": pull}


def decision(result):
    instant, bracket, misfits = pr.decision_instant(result["crossing_ps"], result["crossed"])
    print(f"decision flips at {instant:.2f} ps (between {bracket[0]:.2f} and {bracket[1]:.2f}, "
          f"{misfits} decisions on the wrong side)", flush=True)
    return instant, bracket, misfits


def injection_bench(sim):
    band, fine, frequency = search_codes(sim, RATIO * REF_HZ)

    # place quarter pulses over one crossing spacing, then densely over the region
    coarse = pr.phase_response(sim, band, fine, pr.QUARTER, frequency)
    pr.print_table(coarse)
    instant, _, _ = decision(coarse)
    early, late, _ = pr.lock_region(coarse["crossing_ps"], coarse["shift_ps"], coarse["span_ps"])
    window = (min(early, instant) - WINDOW_MARGIN, max(late, instant) + WINDOW_MARGIN)
    dense = pr.phase_response(sim, band, fine, pr.QUARTER, frequency, window=window,
                              earlier=coarse)
    quarter = pr.merge(coarse, dense)
    pr.print_table(quarter)

    # measure the flip and the region on the pooled pulses
    instant, bracket, misfits = decision(quarter)
    figures = describe("quarter", quarter, instant)

    # fallback over the whole spacing, then densely around the same decision instant
    coarse = pr.phase_response(sim, band, fine, pr.FALLBACK, frequency)
    window = (instant - FALLBACK_WINDOW, instant + FALLBACK_WINDOW)
    dense = pr.phase_response(sim, band, fine, pr.FALLBACK, frequency, points=FALLBACK_DENSE,
                              window=window, earlier=coarse)
    fallback = pr.merge(coarse, dense)
    pr.print_table(fallback)
    fallback_figures = describe("fallback", fallback, instant)
    fallback_instant, _, _ = decision(fallback)

    # print the figures
    margin = min(instant - figures["early"], figures["late"] - instant)
    strobe = float(np.nanmean(quarter["strobe_ps"]))
    width = float(np.mean(quarter["width_ps"]))
    seconds = sum(sim.seconds.values())
    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"free_running_ghz = {1e-9 / quarter['period']:.6f}")
    print(f"beta_quarter = {figures['beta']:.4f}")
    print(f"beta_fallback = {fallback_figures['beta']:.4f}")
    print(f"pull_pct = {figures['pull_pct']:.4f}")
    print(f"pull_fallback_pct = {fallback_figures['pull_pct']:.4f}")
    print(f"lock_range_pct = {figures['range_pct']:.4f}")
    print(f"lock_range_fallback_pct = {fallback_figures['range_pct']:.4f}")
    print(f"lock_early_ps = {figures['early']:.3f}")
    print(f"lock_late_ps = {figures['late']:.3f}")
    print(f"decision_ps = {instant:.3f}")
    print(f"decision_fallback_ps = {fallback_instant:.3f}")
    print(f"decision_bracket_ps = {bracket[1] - bracket[0]:.3f}")
    print(f"decision_misfits = {misfits}")
    print(f"decision_after_strobe_ps = {instant - strobe:.3f}")
    print(f"strobe_ps = {strobe:.3f}")
    print(f"pulse_width_ps = {width:.3f}")
    print(f"decision_margin_ps = {margin:.3f}")
    print(f"bench_s = {seconds:.0f}")


def main():
    try:
        sim = Simulator(environment())
        injection_bench(sim)
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
