"""Loop step-response measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

PERIOD = 345e-12
PATTERN = np.array([-10e-12, -96e-12, -182e-12, -268e-12])
REF = 2.5e-9
RING = 4 * REF / 29


def offsets_with_step(step, beta, first, count):
    """A settled quarter pattern, then a reference step that the ring follows by beta a cycle."""
    error = -step
    values = [PATTERN[k % 4] for k in range(first)]
    for k in range(count):
        values.append(PATTERN[(first + k) % 4] + error)
        error *= 1 - beta
    return np.array(values)


def test_response_decays_from_the_step():
    offsets = offsets_with_step(20e-12, 0.5, 8, 10)
    response = loop.step_response(offsets, 8, 10, PERIOD)
    assert response[0] == pytest.approx(-20e-12, abs=1e-15)
    assert response[1] == pytest.approx(-10e-12, abs=1e-15)
    assert response[3] == pytest.approx(-2.5e-12, abs=1e-15)


def test_response_sign_follows_the_step():
    late = loop.step_response(offsets_with_step(20e-12, 0.5, 8, 4), 8, 4, PERIOD)
    early = loop.step_response(offsets_with_step(-20e-12, 0.5, 8, 4), 8, 4, PERIOD)
    assert late[0] < 0 < early[0]


def test_edge_passing_the_reference_is_folded():
    offsets = offsets_with_step(20e-12, 0.5, 8, 4)
    offsets[9] += PERIOD
    response = loop.step_response(offsets, 8, 4, PERIOD)
    assert response[1] == pytest.approx(-10e-12, abs=1e-15)


def test_too_few_cycles_fail():
    with pytest.raises((IndexError, ValueError)):
        loop.step_response(np.zeros(6), 8, 4, PERIOD)


def locked_run(start_error, cycles=19, near=4e-12, decay=0.45):
    """Reference and output edges at 29/4 with an output edge near seconds after reference edge 1,
    the ring starting start_error away from that pattern and settling by decay a cycle."""
    ref_edges = REF * np.arange(cycles)
    first = REF + near - 7 * RING
    count = int((ref_edges[-1] - first) / RING) + 2
    ideal = first + RING * np.arange(count)
    out_edges = ideal + start_error * decay ** (ideal / REF)
    return out_edges, ref_edges


def test_settled_run_counts_29_twice():
    print("counting a run that starts in its lock pattern")
    out_edges, ref_edges = locked_run(0.0)
    counts, _ = loop.count_windows(out_edges, ref_edges, 5, 18, RING)
    assert counts == [29, 29]


def test_window_avoids_an_output_edge_near_its_reference_edge():
    print("counting a run that starts 27 ps early, as the fast corner did")
    out_edges, ref_edges = locked_run(-27e-12)
    fixed = int(np.sum((out_edges >= ref_edges[1]) & (out_edges < ref_edges[5])))
    assert fixed == 28
    counts, (first, final) = loop.count_windows(out_edges, ref_edges, 5, 18, RING)
    assert counts == [29, 29]
    assert first != 1 and (final - first) % 4 == 0


def test_windows_stay_inside_the_run():
    print("checking the window placement for each settled phase")
    for near in (4e-12, 90e-12, 180e-12, 270e-12):
        out_edges, ref_edges = locked_run(0.0, near=near)
        _, (first, final) = loop.count_windows(out_edges, ref_edges, 5, 18, RING)
        assert 1 <= first <= 4
        assert 11 <= final <= 14 and final + 4 <= 18
        assert (final - first) % 4 == 0


def test_a_slip_still_changes_the_count():
    print("dropping and adding an output edge inside each window")
    out_edges, ref_edges = locked_run(-27e-12)
    _, (first, final) = loop.count_windows(out_edges, ref_edges, 5, 18, RING)
    inside = np.flatnonzero((out_edges > ref_edges[first]) & (out_edges < ref_edges[first + 4]))
    dropped = np.delete(out_edges, inside[len(inside) // 2])
    assert loop.count_windows(dropped, ref_edges, 5, 18, RING)[0] == [28, 29]
    extra = np.sort(np.append(out_edges, ref_edges[final + 2] + 1e-12))
    assert loop.count_windows(extra, ref_edges, 5, 18, RING)[0] == [29, 30]


def test_correction_sign_reads_only_decisions_made_off_lock():
    response = np.array([-21.9, -11.5, -4.1, -2.0, -1.0]) * 1e-12
    follow = response[-1] - response[0]
    valid = np.ones(4, dtype=bool)
    assert loop.correction_sign(response, np.array([1, 1, 0, 0], bool), valid, follow) == 1
    assert loop.correction_sign(response, np.array([1, 0, 1, 1], bool), valid, follow) == -1
    assert loop.correction_sign(response, np.array([1, 1, 1, 1], bool),
                                np.array([1, 0, 1, 1], bool), follow) == -1


def test_correction_sign_needs_the_ring_to_follow():
    early = np.ones(4, dtype=bool)
    stuck = np.array([-21.0, -20.5, -20.2, -20.0]) * 1e-12
    assert loop.correction_sign(stuck, early, early, stuck[-1] - stuck[0]) == -1
    quick = np.array([-21.0, -1.0, -0.5, 0.0]) * 1e-12
    assert loop.correction_sign(quick, early, early, quick[-1] - quick[0]) == 1


# Quarter response of known shape: s(x) = PULL + HALF * sin(8 pi x / T), x the crossing after the
# pulse centre, so beta = ds/dx, the lock region runs from -T/16 to +T/16 and is 2 HALF high.
QUARTER_PULL_PS = -8.0
HALF_PS = 8.24
PERIOD_PS = 345.0
SPAN_PS = PERIOD_PS / 4
GRID = 24
STEP_PS = SPAN_PS / GRID


def known_response(below, count=GRID):
    """Response on a regular grid whose decisions flip between grid points below and below + 1."""
    x = -SPAN_PS / 2 + STEP_PS * np.arange(count)
    shift = QUARTER_PULL_PS + HALF_PS * np.sin(8 * np.pi * x / PERIOD_PS)
    return {"crossing_ps": x, "shift_ps": shift, "span_ps": SPAN_PS,
            "crossed": x <= x[below] + 1e-9, "period": PERIOD_PS * 1e-12,
            "strobe_ps": np.full(count, -20.0), "width_ps": np.full(count, 34.0)}


def expected_at(x):
    angle = 8 * np.pi * x / PERIOD_PS
    return {"beta": HALF_PS * 8 * np.pi / PERIOD_PS * np.cos(angle),
            "pull_pct": (QUARTER_PULL_PS + HALF_PS * np.sin(angle)) / 2500.0 * 100,
            "margin_ps": min(x + PERIOD_PS / 16, PERIOD_PS / 16 - x)}


def test_quarter_fit_reads_slope_pull_and_height_at_both_ends():
    print("quarter fit of a sine response flipping between 0 and one grid step")
    response = known_response(GRID // 2)
    _, figures = loop.quarter_fit(response)
    assert figures["decision_ps"] == pytest.approx(STEP_PS / 2)
    assert figures["bracket_ps"] == pytest.approx(STEP_PS)
    assert figures["early_ps"] == pytest.approx(-PERIOD_PS / 16)
    assert figures["late_ps"] == pytest.approx(PERIOD_PS / 16)
    assert figures["range_pct"] == pytest.approx(2 * HALF_PS / 2500.0 * 100)
    for end, where in zip(figures["ends"], (0.0, STEP_PS)):
        expected = expected_at(where)
        assert end["decision_ps"] == pytest.approx(where, abs=1e-9)
        assert end["beta"] == pytest.approx(expected["beta"], rel=1e-4)
        assert end["pull_pct"] == pytest.approx(expected["pull_pct"], rel=1e-4)
        assert end["margin_ps"] == pytest.approx(expected["margin_ps"])
    assert figures["beta"] == pytest.approx(expected_at(STEP_PS / 2)["beta"], rel=1e-4)


def test_quarter_fit_of_a_alone_reads_the_half_cycle_response():
    print("fit of A alone: a sine over half a cycle, order 2")
    span = PERIOD_PS / 2
    step = span / GRID
    x = -span / 2 + step * np.arange(GRID)
    shift = QUARTER_PULL_PS + HALF_PS * np.sin(4 * np.pi * x / PERIOD_PS)
    response = {"crossing_ps": x, "shift_ps": shift, "span_ps": span,
                "crossed": x <= x[GRID // 2] + 1e-9, "period": PERIOD_PS * 1e-12,
                "strobe_ps": np.full(GRID, -20.0), "width_ps": np.full(GRID, 34.0)}
    _, figures = loop.quarter_fit(response, order=2)
    assert figures["early_ps"] == pytest.approx(-PERIOD_PS / 8)
    assert figures["late_ps"] == pytest.approx(PERIOD_PS / 8)
    for end, where in zip(figures["ends"], (0.0, step)):
        angle = 4 * np.pi * where / PERIOD_PS
        assert end["beta"] == pytest.approx(HALF_PS * 4 * np.pi / PERIOD_PS * np.cos(angle),
                                            rel=1e-4)
        assert end["pull_pct"] == pytest.approx(
            (QUARTER_PULL_PS + HALF_PS * np.sin(angle)) / 2500.0 * 100, rel=1e-4)

    # check that an order other than 2 and 4 is refused
    with pytest.raises(ValueError):
        loop.quarter_fit(response, order=3)


def test_count_error_compares_with_the_ratio():
    print("whole-pattern counts against N of N/4")
    assert loop.count_error([29, 29], 29) == 0
    assert loop.count_error([25, 26], 25) == 1
    assert loop.count_error([26, 25], 25) == 1
    assert loop.count_error([39, 38], 39) == 1
    assert loop.count_error([29, 29], 39) == 20
    for counts, ratio in (([], 29), ([29.5, 29], 29), ([29], 41), ([29], 28.5)):
        with pytest.raises(ValueError):
            loop.count_error(counts, ratio)


def test_decision_margin_is_the_nearer_edge_in_both_orders():
    print("decision margins nearer the early and then the late edge")
    for below, nearer in ((7, "early"), (GRID - 9, "late")):
        response = known_response(below)
        _, figures = loop.quarter_fit(response)
        x = response["crossing_ps"]
        low, high = x[below], x[below + 1]
        if nearer == "early":
            expected = low + PERIOD_PS / 16
        else:
            expected = PERIOD_PS / 16 - high
        assert figures["early_ps"] < low < high < figures["late_ps"]
        assert loop.worse_end(figures["ends"])["margin_ps"] == pytest.approx(expected)


def test_a_narrow_bracket_is_widened_to_the_landing_accuracy():
    print("decisions that flip between two crossings 1 ps apart")
    response = known_response(GRID // 2)
    response["crossing_ps"] = response["crossing_ps"].copy()
    response["crossing_ps"][GRID // 2 + 1] = response["crossing_ps"][GRID // 2] + 1.0
    _, figures = loop.quarter_fit(response)
    middle = response["crossing_ps"][GRID // 2] + 0.5
    assert figures["decision_ps"] == pytest.approx(middle)
    assert figures["bracket_ps"] == pytest.approx(loop.LANDING_PS)
    assert figures["ends"][0]["decision_ps"] == pytest.approx(middle - loop.LANDING_PS / 2)
    assert figures["ends"][1]["decision_ps"] == pytest.approx(middle + loop.LANDING_PS / 2)


def test_worse_end_takes_each_figure_where_it_is_worse():
    ends = [{"beta": 0.506, "pull_pct": -0.242, "margin_ps": 20.0},
            {"beta": 0.385, "pull_pct": -0.373, "margin_ps": 14.0}]
    for order in (ends, ends[::-1]):
        worse = loop.worse_end(order)
        assert worse == {"beta": 0.385, "pull_pct": -0.373, "margin_ps": 14.0}
    fast = [{"beta": 0.62, "pull_pct": 0.1, "margin_ps": 9.0},
            {"beta": 0.95, "pull_pct": -0.05, "margin_ps": 12.0}]
    assert loop.worse_end(fast) == {"beta": 0.95, "pull_pct": 0.1, "margin_ps": 9.0}
    with pytest.raises(ValueError):
        loop.worse_end(ends[:1])


def test_quarter_fit_refuses_bad_responses():
    print("NaN, short and unequal responses")
    nan = known_response(GRID // 2)
    nan["shift_ps"] = nan["shift_ps"].copy()
    nan["shift_ps"][3] = np.nan
    short = known_response(1, count=3)
    unequal_shift = known_response(GRID // 2)
    unequal_shift["shift_ps"] = unequal_shift["shift_ps"][:-1]
    unequal_crossed = known_response(GRID // 2)
    unequal_crossed["crossed"] = unequal_crossed["crossed"][:-1]
    nan_position = known_response(GRID // 2)
    nan_position["crossing_ps"] = nan_position["crossing_ps"].copy()
    nan_position["crossing_ps"][0] = np.nan
    for response in (nan, short, unequal_shift, unequal_crossed, nan_position):
        with pytest.raises(ValueError):
            loop.quarter_fit(response)


def test_step_mismatch_is_the_largest_difference_over_the_step():
    print("step mismatch of two known responses")
    measured = np.array([-20.0, -8.0, -3.0, -1.0]) * 1e-12
    model = np.array([-19.0, -10.0, -3.5, -1.0]) * 1e-12
    assert loop.step_mismatch(measured, model) == (pytest.approx(10.0), 1)
    assert loop.step_mismatch(model, measured) == (pytest.approx(10.0), 1)
    assert loop.step_mismatch(measured, model, step=10e-12)[0] == pytest.approx(20.0)


def test_step_mismatch_refuses_bad_responses():
    good = np.array([-20.0, -8.0, -3.0]) * 1e-12
    for measured, model in ((good, good[:2]), (good[:1], good[:1]),
                            (np.array([np.nan, 0.0, 0.0]), good), (good, np.array([0.0, np.inf, 0.0]))):
        with pytest.raises(ValueError):
            loop.step_mismatch(measured, model)
    with pytest.raises(ValueError):
        loop.step_mismatch(good, good, step=0.0)


def test_pattern_drift_finds_the_largest_move_and_its_cycle():
    print("base pattern still moving by 0.3 ps at its third cycle")
    offsets = np.tile(PATTERN, 4)
    offsets[10] += 0.3e-12
    drift, cycle = loop.pattern_drift(offsets, 12, PERIOD)
    assert drift == pytest.approx(0.3e-12)
    assert cycle == 10
    wrapped = np.tile(PATTERN, 4)
    wrapped[9] += PERIOD - 0.2e-12
    assert loop.pattern_drift(wrapped, 12, PERIOD)[0] == pytest.approx(-0.2e-12)
    with pytest.raises(ValueError):
        loop.pattern_drift(offsets, 7, PERIOD)


def test_pulled_code_lands_where_the_pull_brings_the_ring_to_29_4():
    print("start code that the pull brings to 29/4 on a curved fine line")
    table = {"f0": 2.9e9, "fine": 400, "fine_gain": 1.3e-4, "fine_curve": -1e-8}
    code = loop.pulled_code(table, -0.3)
    offset = code - 400
    frequency = 2.9e9 * (1 + 1.3e-4 * offset - 1e-8 * offset**2)
    assert frequency * (1 - 0.3 / 100) == pytest.approx(2.9e9, rel=1.3e-4)
    assert code > 400
    assert loop.pulled_code(table, 0.0) == 400


def test_sidebands_take_a_window_midway_between_output_edges():
    print("sawtooth of 0.2 % at 29/4 with an output edge 0.5 ps after a reference edge")
    period = 2.5e-9
    pull = 0.002
    bounds = 1e-9 + period * np.arange(9)
    count = 29 * 10
    ideal = bounds[0] - 3 * period / 29 * 4 + np.arange(count) * period * 4 / 29
    elapsed = (ideal - bounds[0]) % period
    edges = ideal - pull * elapsed + 0.5e-12
    levels = loop.sideband_levels(edges, bounds)
    assert levels[400_000_000] == pytest.approx(20 * np.log10(pull * 29 / 4), abs=0.5)
    with pytest.raises(ValueError):
        loop.sideband_levels(edges[edges > bounds[0] + 1e-9], bounds)
