"""Spur bench measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
import spur  # noqa: E402
import fit  # noqa: E402
from simulator import BenchError  # noqa: E402


def ideal_pairs(t, period, departures):
    """Six sine pairs 30 degrees apart, crossing (rising, falling) moved by departures (s)."""
    pairs = []
    for k in range(6):
        rise, fall = departures[k]
        # a phase that steps between the two offsets at the pair's peaks gives each crossing
        # its own departure
        phase = 2 * math.pi * (t / period - k / 12)
        near_fall = np.cos(phase) < 0
        shift = np.where(near_fall, fall, rise) / period * 2 * math.pi
        difference = np.sin(phase - shift)
        pairs.append((difference / 2, -difference / 2))
    return pairs


def test_departures_of_a_known_ring():
    print("ring with pair 3 late on both crossings and pair 5 early when falling")
    period = 345e-12
    t = np.arange(0, 6 * period, 0.25e-12) + 20e-12
    departures = np.zeros((6, 2))
    departures[3] = (0.8e-12, 0.8e-12)
    departures[5, 1] = -0.5e-12
    found = spur.pair_departures(t, ideal_pairs(t, period, departures), 4)
    assert found == pytest.approx(departures, abs=0.02e-12)


def test_departures_keep_their_sign_and_edge():
    period = 345e-12
    t = np.arange(0, 6 * period, 0.25e-12) + 20e-12
    late = np.zeros((6, 2))
    late[2, 0] = 0.6e-12
    early = -late
    assert spur.pair_departures(t, ideal_pairs(t, period, late), 4)[2, 0] > 0.5e-12
    assert spur.pair_departures(t, ideal_pairs(t, period, early), 4)[2, 0] < -0.5e-12
    assert abs(spur.pair_departures(t, ideal_pairs(t, period, late), 4)[2, 1]) < 0.02e-12


def test_departures_need_every_pair_and_enough_cycles():
    period = 345e-12
    t = np.arange(0, 3 * period, 0.25e-12) + 20e-12
    pairs = ideal_pairs(t, period, np.zeros((6, 2)))
    with pytest.raises(ValueError):
        spur.pair_departures(t, pairs, 4)
    with pytest.raises(ValueError):
        spur.pair_departures(t, pairs[:5], 2)
    flat = list(pairs)
    flat[4] = (np.zeros_like(t), np.zeros_like(t) + 0.1)
    with pytest.raises(ValueError):
        spur.pair_departures(t, flat, 2)


def gate_pulse(t, rise, fall, vdd=0.7):
    return vdd / (1 + np.exp(-(t - rise) / 2e-12)) - vdd / (1 + np.exp(-(t - fall) / 2e-12))


def test_pulse_edges_of_a_skewed_pair():
    print("B's pulse 0.4 ps after A's")
    t = np.arange(0, 0.65e-9, 0.5e-12)
    data = {"time": t, "v(vdd)": np.full(t.size, 0.7), "v(g0)": gate_pulse(t, 540e-12, 574e-12),
            "v(g3)": gate_pulse(t, 540.4e-12, 574.4e-12)}
    edges = spur.pulse_edges(data)
    assert edges["g0"] == pytest.approx((540e-12, 574e-12), abs=0.01e-12)
    assert np.mean(edges["g3"]) - np.mean(edges["g0"]) == pytest.approx(0.4e-12, abs=0.01e-12)


def test_pulse_edges_fail_without_one_pulse():
    t = np.arange(0, 0.65e-9, 0.5e-12)
    double = gate_pulse(t, 400e-12, 430e-12) + gate_pulse(t, 540e-12, 574e-12)
    data = {"time": t, "v(vdd)": np.full(t.size, 0.7), "v(g0)": double,
            "v(g3)": gate_pulse(t, 540e-12, 574e-12)}
    with pytest.raises(BenchError):
        spur.pulse_edges(data)
    data["v(g0)"] = np.zeros(t.size)
    with pytest.raises(BenchError):
        spur.pulse_edges(data)


def test_mismatch_figure_takes_the_larger_in_either_order():
    print("3 sigma against the worst seed")
    spread = np.array([0.1, -0.1, 0.1, -0.1, 0.1, -0.1])
    sigma = 3 * np.std(spread, ddof=1)
    assert mismatch.mismatch_figure(spread) == pytest.approx(sigma)
    outlier = np.concatenate([np.zeros(29), [-2.0]])
    assert mismatch.mismatch_figure(outlier) == pytest.approx(max(2.0, 3 * np.std(outlier, ddof=1)))
    assert mismatch.mismatch_figure(outlier[::-1]) == mismatch.mismatch_figure(outlier)
    assert mismatch.mismatch_figure(-outlier) == mismatch.mismatch_figure(outlier)


def test_mismatch_figure_refuses_missing_seeds():
    for values in ([], [0.1, 0.2], [0.1, math.nan, 0.2]):
        with pytest.raises(BenchError):
            mismatch.mismatch_figure(values)


def test_devices_are_found_through_nested_cells(tmp_path):
    print("devices of a block with a nested kit cell")
    (tmp_path / "cell.sp").write_text(".subckt inv a y vdd vss\nNn1 y a vss vss nmos_lvt nfin=3\n"
                                      "Np1 y a vdd vdd pmos_lvt nfin=3\n.ends inv\n")
    (tmp_path / "top.sp").write_text(".include cell.sp\n.subckt block a y vdd vss\n"
                                     "Nx y a vss vss nmos_lvt nfin=8\nxi a y vdd vss inv\n"
                                     "Cw y vss 1f\n.ends block\n"
                                     ".subckt inv a y vdd vss\nNn9 y a vss vss nmos_lvt nfin=1\n"
                                     ".ends inv\n")
    devices = mismatch.block_devices(mismatch.netlist_subcircuits([tmp_path / "top.sp"]), "block", "xb.")
    assert devices == [("n.xb.nx", 8), ("n.xb.xi.nn1", 3), ("n.xb.xi.np1", 3)]
    lines = mismatch.threshold_shifts(devices, 1, 0.015)
    assert lines[0].startswith("alter @n.xb.nx[delvtrand] = ")
    draws = np.random.default_rng(1).standard_normal(3)
    assert float(lines[1].split("=")[1]) == pytest.approx(0.015 / math.sqrt(3) * draws[1])


def test_devices_without_fins_or_block_fail(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt block a y\nNx y a 0 0 nmos_lvt\n.ends block\n")
    subcircuits = mismatch.netlist_subcircuits([tmp_path / "top.sp"])
    with pytest.raises(BenchError):
        mismatch.block_devices(subcircuits, "block", "xb.")
    with pytest.raises(BenchError):
        mismatch.block_devices(subcircuits, "other", "xo.")
    with pytest.raises(BenchError):
        mismatch.netlist_subcircuits([tmp_path / "missing.sp"])


def quarter_series(c0=-0.03, cos1=0.02, sin1=0.03):
    series = {"c0": c0, "cos": np.zeros(fit.HARMONICS), "sin": np.zeros(fit.HARMONICS)}
    series["cos"][0], series["sin"][0] = cos1, sin1
    return series


def test_rate_form_keeps_a_constant_shift():
    print("constant shift through the model's pulse")
    shift = fit.rate_form_shift(quarter_series(-0.03, 0.0, 0.0), 34e-12, 3e-12, 345e-12,
                                [0.0, 0.3, 0.7])
    assert shift == pytest.approx([-0.03] * 3, abs=1e-9)


def test_rate_form_averages_a_small_response_over_the_pulse():
    print("small first harmonic through a rectangular pulse")
    width, period = 34e-12, 345e-12
    phases = np.linspace(0, 1, 9, endpoint=False)
    shift = fit.rate_form_shift(quarter_series(0.0, 1e-5, 0.0), width, 0.0, period, phases)
    expected = 1e-5 * np.sinc(4 * width / period) * np.cos(2 * math.pi * phases)
    assert shift == pytest.approx(expected, abs=2e-8)


def test_matched_series_gives_the_measured_value_and_slope():
    print("series matched through the rate form at one phase")
    series, width, edge, period, where = quarter_series(), 34e-12, 3e-12, 345e-12, 0.1
    plain = fit.rate_form_shift(series, width, edge, period, [where - 1e-3, where + 1e-3])
    matched = fit.match_rate_form(series, width, edge, period, where)
    values = fit.rate_form_shift(matched, width, edge, period, [where - 1e-3, where, where + 1e-3])
    slope = (values[2] - values[0]) / 2e-3
    assert values[1] == pytest.approx(fit.fourier_eval(series, where), abs=1e-5)
    assert slope == pytest.approx(fit.fourier_slope(series, where), rel=1e-3)
    assert abs((plain[1] - plain[0]) / 2e-3 - fit.fourier_slope(series, where)) > 0.01


def test_match_that_cannot_converge_fails():
    with pytest.raises(ValueError):
        fit.match_rate_form(quarter_series(), 34e-12, 3e-12, 345e-12, 0.1, iterations=0)
    with pytest.raises(ValueError):
        fit.rate_form_shift(quarter_series(), 3e-12, 3e-12, 345e-12, [0.0])


def test_errors_fall_on_every_other_cycle_from_the_first_skewed():
    print("B's cycles from the first skewed pulse")
    assert spur.cycle_errors(8, 2, 1.0, 0) == [0, 0, 0, 1.0, 0, 1.0, 0, 1.0]
    assert spur.cycle_errors(8, 2, 1.0, 2) == [0, 0, 0, 1.0, 0, 1.0, 0, 1.0]
    assert spur.cycle_errors(8, 2, 1.0, 1) == [0, 0, 1.0, 0, 1.0, 0, 1.0, 0]
    assert spur.cycle_errors(6, 3, -2.0, 3) == [0, 0, 0, -2.0, 0, -2.0]


def test_decoded_crossings_read_after_the_next_reference_edge():
    print("crossing of each pulse from the logic's probes")
    period = spur.deck.REF_PERIOD
    t = spur.deck.START + np.arange(0, 8 * period, period / 8)
    cycle = np.floor((t - spur.deck.START) / period).astype(int)
    crossing = (cycle + 2) % 4
    data = {"time": t, "v(valid)": (cycle >= 3).astype(float),
            "v(cross1)": (crossing // 2).astype(float), "v(cross0)": (crossing % 2).astype(float)}
    found = spur.decoded_crossings(data, [1, 2, 3, 4])
    assert list(found) == [-1, 1, 2, 3]


def test_null_where_the_response_rises_through_the_level():
    print("null of a first-harmonic response")
    period_ps = 345.0
    series = quarter_series(-0.02, 0.0, -0.01)
    # shift in ps is period * (c0 + sin1 * sin(2 pi u)) with u = -4 x / period, rising at 0
    level = -period_ps * 0.02
    null = spur.response_null(series, period_ps, 0.0, level)
    assert null == pytest.approx(0.0, abs=0.01)
    shifted = spur.response_null(series, period_ps, 0.0, level + 0.5 * period_ps * 0.01)
    assert shifted == pytest.approx(period_ps / 4 * math.asin(0.5) / (2 * math.pi), abs=0.01)
    with pytest.raises(BenchError):
        spur.response_null(series, period_ps, 0.0, 10.0)


def test_null_of_a_response_taken_in_twice_the_ring_phase():
    print("null of A alone, whose response repeats every half cycle")
    period_ps = 345.0
    series = quarter_series(-0.02, 0.0, -0.01)
    level = -period_ps * 0.02 + 0.5 * period_ps * 0.01
    alone = spur.response_null(series, period_ps, 0.0, level, order=2)
    assert alone == pytest.approx(period_ps / 2 * math.asin(0.5) / (2 * math.pi), abs=0.01)
    assert alone == pytest.approx(2 * spur.response_null(series, period_ps, 0.0, level), abs=0.01)


def routing_data(pairs, period=spur.deck.REF_PERIOD):
    """en0 and en3 held over each reference cycle at the levels given, one (A, B) a cycle."""
    t = spur.deck.START + np.arange(len(pairs) * 8) * period / 8
    cycle = np.floor((t - spur.deck.START) / period).astype(int)
    levels = np.array(pairs, dtype=float)
    return {"time": t, "v(en0)": levels[cycle, 0], "v(en3)": levels[cycle, 1]}


def test_misrouted_pulses_counts_both_pairs_and_the_wrong_pair():
    print("pulses routed to A for crossings 0 and 2 and to B for 1 and 3")
    table = {"timing": {"pulse_centre": 100e-12}}
    crossings = [2, 3, 0, 1, 2, 3]
    right = [(1, 0), (0, 1), (1, 0), (0, 1), (1, 0), (0, 1)]
    assert spur.misrouted_pulses(routing_data(right), table, range(6), crossings) == (0, 0)
    swapped = [(0, 1), (1, 0)] + right[2:]
    assert spur.misrouted_pulses(routing_data(swapped), table, range(6), crossings) == (0, 2)
    doubled = right[:3] + [(1, 1)] + right[4:5] + [(0, 0)]
    assert spur.misrouted_pulses(routing_data(doubled), table, range(6), crossings) == (1, 1)
    assert spur.misrouted_pulses(routing_data(right), table, range(6), [3, 0, 1, 2, 3, 0]) \
        == (0, 6)


def test_second_harmonic_match_and_bad_harmonic():
    print("series matched with the second harmonic")
    series, width, edge, period, where = quarter_series(), 34e-12, 3e-12, 345e-12, 0.1
    matched = fit.match_rate_form(series, width, edge, period, where, harmonic=2)
    values = fit.rate_form_shift(matched, width, edge, period, [where - 1e-3, where, where + 1e-3])
    assert values[1] == pytest.approx(fit.fourier_eval(series, where), abs=1e-5)
    assert (values[2] - values[0]) / 2e-3 == pytest.approx(fit.fourier_slope(series, where),
                                                           rel=1e-3)
    assert matched["cos"][0] == series["cos"][0] and matched["sin"][0] == series["sin"][0]
    with pytest.raises(ValueError):
        fit.match_rate_form(series, width, edge, period, where, harmonic=0)


def test_alone_order_matches_at_twice_the_ring_phase():
    print("A alone: the series indexed at twice the ring phase, matched there")
    series, width, edge, period, where = quarter_series(), 34e-12, 3e-12, 345e-12, 0.3
    small = quarter_series(0.0, 1e-5, 0.0)
    grid = np.linspace(0, 1, 9, endpoint=False)
    shift = fit.rate_form_shift(small, width, 0.0, period, grid, order=2)
    assert shift == pytest.approx(1e-5 * np.sinc(2 * width / period) * np.cos(2 * math.pi * grid),
                                  abs=2e-8)
    phases = np.linspace(0, 1, 12, endpoint=False)
    measured = fit.fourier_eval(series, phases)
    matched, harmonic = fit.matched_series(series, width, edge, period, where, phases, measured,
                                           order=2)
    values = fit.rate_form_shift(matched, width, edge, period, [where - 1e-3, where, where + 1e-3],
                                 order=2)
    assert harmonic in (1, 2)
    assert values[1] == pytest.approx(fit.fourier_eval(series, where), abs=1e-5)
    assert (values[2] - values[0]) / 2e-3 == pytest.approx(fit.fourier_slope(series, where),
                                                           rel=1e-3)
    assert fit.rate_form_beta(matched, width, edge, period, where, order=2) == pytest.approx(
        -2 * fit.fourier_slope(series, where), rel=1e-3)
    with pytest.raises(ValueError):
        fit.rate_form_shift(series, width, edge, period, [0.0], order=3)


def test_matched_series_keeps_the_harmonic_nearest_the_measured_shifts():
    print("of the two matches, the one whose shifts lie nearer the measured points")
    series = quarter_series(-0.03, 0.0, 0.03)
    series["sin"][1] = 0.004
    width, edge, period, where = 34e-12, 3e-12, 345e-12, 0.15
    phases = np.linspace(0, 1, 10, endpoint=False)
    measured = fit.fourier_eval(series, phases)
    matched, harmonic = fit.matched_series(series, width, edge, period, where, phases, measured)
    distances = {}
    for trial in (1, 2):
        candidate = fit.match_rate_form(series, width, edge, period, where, trial)
        moved = fit.rate_form_shift(candidate, width, edge, period, phases)
        distances[trial] = np.sqrt(np.mean((moved - measured)**2))
    assert harmonic == min(distances, key=distances.get)
    with pytest.raises(ValueError):
        fit.matched_series(series, width, edge, period, where, phases[:3], measured[:3])
    with pytest.raises(ValueError):
        fit.matched_series(series, width, edge, period, where, phases, measured[:-1])


def test_rate_form_fit_puts_the_model_shifts_on_the_measured_points():
    print("series whose rate form reproduces shifts made by a known series")
    width, edge, period = 34e-12, 3e-12, 345e-12
    truth = quarter_series(-0.03, 0.01, 0.035)
    truth["sin"][1] = 0.006
    phases = np.linspace(0, 1, 12, endpoint=False) + 0.013
    measured = fit.rate_form_shift(truth, width, edge, period, phases)
    plain = fit.fourier_fit(phases, measured)
    before = fit.rate_form_shift(plain, width, edge, period, phases)
    fitted = fit.rate_form_fit(plain, width, edge, period, phases, measured)
    after = fit.rate_form_shift(fitted, width, edge, period, phases)
    assert np.max(np.abs(before - measured)) > 1e-3
    assert after == pytest.approx(measured, abs=2e-4)
    with pytest.raises(ValueError):
        fit.rate_form_fit(plain, width, edge, period, phases, measured[:-1])
    with pytest.raises(ValueError):
        fit.rate_form_fit(plain, width, edge, period, phases[:3], measured[:3])
    with pytest.raises(ValueError):
        fit.rate_form_fit(plain, width, edge, period, phases, measured, iterations=0)


def test_rate_form_fit_ends_on_a_dense_grid_without_a_penalty():
    print("A and B from a measured A-alone response: the fit stops within its tolerance")
    crossing = np.array([-68.17, -58.76, -25.10, -17.68, -11.81, 8.80, 15.29, 35.24, 39.86,
                         50.38])
    shift = np.array([-9.194, -9.250, -12.450, -11.533, -9.493, 0.573, 2.989, -1.659, -4.881,
                      -8.275])
    period_ps, width = 312.575, 34.8e-12
    series_a = fit.fourier_fit((-2 * crossing / period_ps) % 1.0, shift / period_ps)
    grid = np.arange(48) / 48
    together = fit.fourier_eval(series_a, grid / 2) + fit.fourier_eval(series_a, grid / 2 - 0.5)
    series_ab = fit.fourier_fit(grid, together)
    fitted = fit.rate_form_fit(series_ab, width, 3e-12, period_ps * 1e-12, grid, together,
                               order=4)
    after = fit.rate_form_shift(fitted, width, 3e-12, period_ps * 1e-12, grid, order=4)
    assert np.max(np.abs(after - together)) < 3e-4
    assert np.max(np.abs(fit.rate_form_shift(series_ab, width, 3e-12, period_ps * 1e-12, grid,
                                             order=4) - together)) > 3e-3


def test_fit_of_a_alone_reads_slope_and_pull_at_the_decision():
    print("A alone: a sine response repeating every half cycle, taken in twice the ring phase")
    period_ps, half_ps, pull_ps, grid = 345.0, 9.0, -2.5, 24
    span = period_ps / 2
    x = -span / 2 + span / grid * np.arange(grid)
    below = grid // 2 + 2
    response = {"crossing_ps": x, "shift_ps": pull_ps + half_ps * np.sin(4 * np.pi * x / period_ps),
                "span_ps": span, "crossed": x <= x[below] + 1e-9, "period": period_ps * 1e-12,
                "strobe_ps": np.full(grid, -20.0), "width_ps": np.full(grid, 34.0)}
    _, figures = spur.loop.quarter_fit(response, order=2)
    where = (x[below] + x[below + 1]) / 2
    angle = 4 * np.pi * where / period_ps
    assert figures["decision_ps"] == pytest.approx(where)
    assert figures["beta"] == pytest.approx(half_ps * 4 * np.pi / period_ps * np.cos(angle),
                                            rel=1e-3)
    assert figures["pull_pct"] == pytest.approx((pull_ps + half_ps * np.sin(angle)) / 25.0,
                                                rel=1e-3)
    assert figures["early_ps"] == pytest.approx(-period_ps / 8)
    assert figures["late_ps"] == pytest.approx(period_ps / 8)
    with pytest.raises(ValueError):
        spur.loop.quarter_fit(response, order=3)


def test_model_strobe_leads_a_constant_delay_by_half_of_it():
    print("strobe of a model ring that a constant 2 ps delay slows during the pulse")
    period, width = 345e-12, 34e-12
    delay = quarter_series(-2e-12 / period, 0.0, 0.0)
    # by time t the model has taken the delay times the pulse area up to t over the width
    expected = 1e-12 / (1 - 2e-12 / width)
    for order in (2, 4):
        assert spur.loop.model_strobe(delay, width, period, 0.0, order) == pytest.approx(expected,
                                                                                   abs=1e-15)
    advance = quarter_series(2e-12 / period, 0.0, 0.0)
    assert spur.loop.model_strobe(advance, width, period, 3.0, 2) == pytest.approx(
        2e-12 / (1 + 2e-12 / width), abs=1e-15)


def test_shift_taken_by_a_time_within_the_pulse():
    print("a constant shift through the model's trapezoid, read at its centre and after it")
    period, width, edge = 345e-12, 34e-12, 3e-12
    series = quarter_series(-0.01, 0.0, 0.0)
    at = [fit.rate_form_shift(series, width, edge, period, [0.2], until=until)[0]
          for until in (-40e-12, 0.0, 5e-12, 40e-12)]
    assert at[0] == 0.0
    assert at[1] == pytest.approx(-0.005, abs=1e-9)
    assert at[2] == pytest.approx(-0.01 * (width / 2 + 5e-12) / width, abs=1e-9)
    assert at[3] == pytest.approx(float(fit.rate_form_shift(series, width, edge, period, [0.2])[0]),
                                  abs=1e-12)


def test_merge_leaves_out_the_first_pulses_of_the_second_run():
    print("two phase responses of three pulses, the second less its first")
    keys = spur.phase_response.PULSE_KEYS
    first = {key: np.arange(3.0) for key in keys}
    first.update(sampler_lags=np.arange(18.0).reshape(3, 6), pair_slopes=np.ones((1, 6)),
                 pair_levels=np.ones((1, 6)), period=345e-12, name="run", seconds=1.0)
    second = {key: 10 + np.arange(3.0) for key in keys}
    second.update(sampler_lags=100 + np.arange(18.0).reshape(3, 6), pair_slopes=np.ones((1, 6)),
                  pair_levels=np.ones((1, 6)), period=345e-12, name="aimed", seconds=2.0)
    merged = spur.phase_response.merge(first, second, skip=1)
    assert list(merged["crossing_ps"]) == [0.0, 1.0, 2.0, 11.0, 12.0]
    assert merged["sampler_lags"].shape == (5, 6) and merged["sampler_lags"][3, 0] == 106.0
    assert merged["seconds"] == 3.0 and list(first["crossing_ps"]) == [0.0, 1.0, 2.0]
    assert merged["pair_slopes"].shape == (2, 6)
    whole = spur.phase_response.merge(first, second)
    assert whole["crossing_ps"].size == 6