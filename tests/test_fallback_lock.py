"""Fallback lock bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fallback_lock  # noqa: E402
from simulator import BenchError, REF_PERIOD  # noqa: E402

PERIOD_PS = 312.5
GAIN = 1.3e-4
CODE = 472


def second_run(gain=GAIN):
    code = CODE + fallback_lock.FINE_STEP
    return code, 3.2e9 * (1 + gain * fallback_lock.FINE_STEP)


def test_fine_tuning_takes_the_phase_run_at_the_preset_code():
    print("fine slope from the phase run's period and one free run")
    tuning = fallback_lock.fine_tuning(CODE, PERIOD_PS * 1e-12, second_run())
    assert tuning["f0"] == pytest.approx(3.2e9, rel=1e-9)
    assert tuning["fine_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert tuning["fine_curve"] == 0.0
    assert tuning["fine_points"][0] == (CODE, pytest.approx(3.2e9, rel=1e-12))


def test_fine_tuning_keeps_the_sign_of_a_slower_second_code():
    tuning = fallback_lock.fine_tuning(CODE, PERIOD_PS * 1e-12, second_run(-GAIN))
    assert tuning["fine_gain"] == pytest.approx(-GAIN, rel=1e-6)


@pytest.mark.parametrize("period, second", [
    (0.0, second_run()), (float("nan"), second_run()), (-PERIOD_PS * 1e-12, second_run()),
    (PERIOD_PS * 1e-12, (CODE + fallback_lock.FINE_STEP, float("nan"))),
    (PERIOD_PS * 1e-12, (CODE, 3.2e9))])
def test_fine_tuning_refuses_a_missing_or_garbled_point(period, second):
    print(f"period {period!r}, second point {second!r}")
    with pytest.raises((BenchError, ValueError)):
        fallback_lock.fine_tuning(CODE, period, second)


def locked_edges(error_ppm=0.0, jump_ps=0.0, jump_cycle=None, before_ppm=None, cycles=100):
    """Ring edges at 8 per reference cycle, off by error_ppm, with an optional phase jump."""
    ref_edges = 1e-9 + REF_PERIOD * np.arange(cycles)
    period = REF_PERIOD / 8 / (1 + error_ppm * 1e-6)
    edges = 1e-9 + 7e-12 + period * np.arange(8 * cycles + 8)
    if before_ppm is not None:
        # a ring far off before the window, which must not count
        early = edges < ref_edges[cycles - fallback_lock.model.WINDOW - 3]
        edges[early] -= (edges[early] - edges[early][-1]) * before_ppm * 1e-6
    if jump_cycle is not None:
        edges[edges > ref_edges[jump_cycle] + 1e-10] += jump_ps * 1e-12
    return edges, ref_edges


@pytest.mark.parametrize("error_ppm", [6.0, -6.0])
def test_lock_figures_read_a_known_error_and_its_sign(error_ppm):
    print(f"ring {error_ppm:+.1f} ppm off 8 x 400 MHz")
    error, wander = fallback_lock.lock_figures(*locked_edges(error_ppm))
    assert error == pytest.approx(error_ppm, abs=0.05)
    drift = abs(error_ppm) * 1e-6 * 4 * REF_PERIOD * 1e12
    assert wander == pytest.approx(drift, rel=0.05)


def test_lock_figures_take_the_last_cycles_only():
    print("ring 500 ppm off before the window, on frequency inside it")
    error, _ = fallback_lock.lock_figures(*locked_edges(before_ppm=500.0))
    assert abs(error) < 0.05


def test_lock_figures_catch_a_phase_jump_in_the_window():
    print("ring on frequency with a 1.5 ps jump inside the window")
    _, wander = fallback_lock.lock_figures(*locked_edges(jump_ps=1.5, jump_cycle=80))
    assert wander == pytest.approx(1.5, abs=1e-3)


def test_lock_figures_refuse_a_short_or_garbled_run():
    edges, ref_edges = locked_edges()
    with pytest.raises(ValueError):
        fallback_lock.lock_figures(edges, ref_edges[:fallback_lock.model.WINDOW])
    garbled = edges.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        fallback_lock.lock_figures(garbled, ref_edges)
    with pytest.raises(ValueError):
        fallback_lock.lock_figures(edges[edges < ref_edges[70]], ref_edges)


def coarse_response(swapped=False):
    """Five coarse pulses of A alone on a known curve, reported as the pulse run does."""
    period = PERIOD_PS * 1e-12
    crossing = np.array([39.2, -18.5, -68.6, 35.0, -25.3])
    shift = -7.0 + 5.0 * np.sin(2 * math.pi * 2 * (crossing - 5.0) / PERIOD_PS)
    crossed = crossing - shift < 14.0
    lags = np.array([[((0.37 * n + k / 12) % 1.0) * period for k in range(6)] for n in range(5)])
    reads = ((lags + 8e-12) % period) < period / 2
    if swapped:
        crossed, reads[:, 0] = ~crossed, ~reads[:, 0]
    return {"period": period, "crossing_ps": crossing, "shift_ps": shift, "crossed": crossed,
            "span_ps": PERIOD_PS / 2, "strobe_ps": np.full(5, -14.0),
            "width_ps": np.full(5, 34.8), "sampler_lags": lags, "sampler_reads": reads,
            "pair_slopes": np.full((1, 6), 2 * math.pi / period * 0.7),
            "pair_levels": np.full((1, 6), 0.18), "ref_strobe_ps": np.full(5, 41.0)}


class Corner:
    corner = {"corner": "tt_0p70v_25c", "vdd": 0.7}


def test_fitted_table_takes_its_timing_and_polarity_from_the_pulse_run():
    print("model table from five coarse pulses")
    tuning = fallback_lock.fine_tuning(CODE, PERIOD_PS * 1e-12, second_run())
    table = fallback_lock.fitted_table(Corner(), 12, CODE, coarse_response(), tuning)
    assert table["polarity"] == [1] * 6
    assert table["band"] == 12 and table["fine"] == CODE
    assert table["f0"] == pytest.approx(3.2e9, rel=1e-9)
    assert table["swing"] == pytest.approx(0.7)
    assert table["vcm"] == pytest.approx(0.18)
    assert table["timing"]["pulse_centre"] == pytest.approx(55e-12)
    low, high = table["curve"]["bracket_ps"]
    assert low < 14.0 < high
    assert table["timing"]["decision"] == pytest.approx((low + high) / 2 * 1e-12)


def test_fitted_table_carries_a_swapped_sampler_into_the_model():
    print("pair-0 sampler with its inputs swapped")
    tuning = fallback_lock.fine_tuning(CODE, PERIOD_PS * 1e-12, second_run())
    plain = fallback_lock.fitted_table(Corner(), 12, CODE, coarse_response(), tuning)
    table = fallback_lock.fitted_table(Corner(), 12, CODE, coarse_response(swapped=True), tuning)
    assert table["polarity"] == [-1] + [1] * 5
    assert table["timing"]["decision"] == pytest.approx(plain["timing"]["decision"])


def test_fitted_table_refuses_a_missing_pulse():
    response = coarse_response()
    for key in ("crossing_ps", "shift_ps", "crossed"):
        response[key] = response[key][:3]
    tuning = fallback_lock.fine_tuning(CODE, PERIOD_PS * 1e-12, second_run())
    with pytest.raises(ValueError):
        fallback_lock.fitted_table(Corner(), 12, CODE, response, tuning)


def start_table(c0=-0.016, sine=0.0, decision=10e-12):
    zeros = np.zeros(8)
    return {"timing": {"decision": decision},
            "response_a": {"c0": c0, "cos": zeros, "sin": np.concatenate([[sine], zeros[1:]])},
            "fine_points": [(CODE, 3.2e9), second_run()]}


def test_lock_start_takes_up_the_pull_at_the_decision_instant():
    print("pull of -0.016 cycles a pulse, 8 ring cycles a reference cycle")
    code, free, phase = fallback_lock.lock_start(start_table())
    assert free == pytest.approx(3.2e9 * (1 + 0.016 / 8), rel=1e-12)
    assert code == CODE + round(0.016 / 8 / GAIN)
    assert phase == pytest.approx(1 - 10e-12 * 3.2e9, abs=1e-12)


def test_lock_start_reads_the_series_at_twice_the_ring_phase():
    print("first harmonic of A alone, read at twice the phase at the decision instant")
    _, free, phase = fallback_lock.lock_start(start_table(c0=0.0, sine=0.01))
    pull = 0.01 * math.sin(2 * math.pi * 2 * phase)
    assert pull < 0
    assert free == pytest.approx(3.2e9 * (1 - pull / 8), rel=1e-12)


def test_lock_start_moves_down_for_a_pull_that_speeds_the_ring():
    code, free, _ = fallback_lock.lock_start(start_table(c0=0.016))
    assert free < 3.2e9
    assert code == CODE - round(0.016 / 8 / GAIN)


def test_lock_start_refuses_a_missing_or_garbled_table():
    with pytest.raises(BenchError):
        fallback_lock.lock_start(start_table(decision=float("nan")))
    with pytest.raises(BenchError):
        fallback_lock.lock_start(start_table(c0=float("nan")))
    table = start_table()
    del table["response_a"]
    with pytest.raises(KeyError):
        fallback_lock.lock_start(table)
    table = start_table()
    table["fine_points"] = [(CODE, 3.2e9), (CODE + fallback_lock.FINE_STEP, 3.2e9)]
    with pytest.raises(ValueError):
        fallback_lock.lock_start(table)
