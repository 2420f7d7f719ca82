"""Phase response analysis tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import phase_response as pr  # noqa: E402

PERIOD = 345e-12
SPAN_PS = PERIOD / 4 * 1e12


def ring_crossings(centres, shifts, offsets, stop):
    """Crossings of each kind for a ring that jumps by shifts[k] (s, advance positive) at centres[k]."""
    kinds = []
    for offset in offsets:
        times = np.arange(offset, stop, PERIOD)
        for centre, shift in zip(centres, shifts):
            times = np.where(times > centre, times - shift, times)
        kinds.append(times)
    return kinds


def quarter_ring(centres, shifts):
    return ring_crossings(centres, shifts, [10e-12, 10e-12 + PERIOD / 4, 10e-12 + PERIOD / 2,
                                            10e-12 + 3 * PERIOD / 4], centres[-1] + 2e-9)


def test_pulse_centres():
    t = np.linspace(0, 1e-9, 1001)
    gate = np.where((t > 200e-12) & (t < 234e-12), 0.7, 0.0)
    gate += np.where((t > 600e-12) & (t < 630e-12), 0.7, 0.0)
    centres, widths = pr.pulse_centres(t, gate, 0.35)
    assert centres == pytest.approx([217e-12, 615e-12], abs=1.1e-12)
    assert widths == pytest.approx([34e-12, 30e-12], abs=1.1e-12)


def test_pulse_centres_unpaired():
    t = np.linspace(0, 1e-9, 1001)
    gate = np.where(t > 500e-12, 0.7, 0.0)
    with pytest.raises(ValueError):
        pr.pulse_centres(t, gate, 0.35)


def test_shifts_sign_and_size():
    centres = 2.4e-9 + np.arange(4) * 2e-9
    shifts = np.array([3e-12, -5e-12, 0.5e-12, 12e-12])
    kinds = quarter_ring(centres, shifts)
    period, lines = pr.segment_lines(kinds, centres, 340e-12, 1.2e-9, centres[-1] + 2e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    measured, spread = pr.pulse_shifts(lines[:-1], lines[1:], period, centres)
    assert measured == pytest.approx(shifts * 1e12, abs=1e-6)
    assert np.all(spread < 1e-6)
    periods, before, after = pr.local_lines(kinds, centres, 340e-12, 1.2e-9, centres[-1] + 2e-9)
    assert periods == pytest.approx(np.full(4, PERIOD), rel=1e-9)
    assert pr.pulse_shifts(before, after, periods, centres)[0] == pytest.approx(shifts * 1e12,
                                                                                abs=1e-6)


def test_shifts_follow_a_creeping_period():
    centres = 2.4e-9 + np.arange(6) * 2e-9
    shifts = np.array([3e-12, -5e-12, 0.5e-12, 12e-12, -8e-12, 1e-12])
    kinds = []
    for offset in (10e-12, 10e-12 + PERIOD / 2):
        # period rises by 0.01 ps a cycle, as a few ns after the .ic start
        count = int(16e-9 / PERIOD)
        steps = PERIOD + 0.01e-12 * np.arange(count)
        times = offset + np.concatenate([[0.0], np.cumsum(steps[:-1])])
        for centre, shift in zip(centres, shifts):
            times = np.where(times > centre, times - shift, times)
        kinds.append(times)
    periods, before, after = pr.local_lines(kinds, centres, PERIOD, 1.2e-9, centres[-1] + 2e-9)
    local = pr.pulse_shifts(before, after, periods, centres)[0]
    assert local == pytest.approx(shifts * 1e12, abs=0.1)
    period, lines = pr.segment_lines(kinds, centres, PERIOD, 1.2e-9, centres[-1] + 2e-9)
    common = pr.pulse_shifts(lines[:-1], lines[1:], period, centres)[0]
    assert np.max(np.abs(common - shifts * 1e12)) > 0.1


def test_deciding_crossing():
    centres = 2.4e-9 + np.arange(3) * 2e-9
    kinds = quarter_ring(centres, np.zeros(3))
    periods, before, _ = pr.local_lines(kinds, centres, PERIOD, 1.2e-9, centres[-1] + 2e-9)
    offsets, chosen = pr.deciding_crossing(before, periods, centres, (0, 1, 2, 3))
    for centre, offset, kind in zip(centres, offsets, chosen):
        after = kinds[kind][kinds[kind] > centre - PERIOD / 8][0]
        assert offset == pytest.approx((after - centre) * 1e12, abs=1e-6)
        assert abs(offset) <= SPAN_PS / 2 + 1e-6
    offsets, chosen = pr.deciding_crossing(before, periods, centres, (0, 2))
    assert set(chosen) <= {0, 2}


def test_missing_crossing_fails():
    centres = 2.4e-9 + np.arange(3) * 2e-9
    kinds = quarter_ring(centres, np.zeros(3))
    kinds[0] = np.delete(kinds[0], 11)
    with pytest.raises(ValueError):
        pr.segment_lines(kinds, centres, PERIOD, 1.2e-9, centres[-1] + 2e-9)


def test_garbled_crossings_fail():
    centres = 2.4e-9 + np.arange(3) * 2e-9
    kinds = quarter_ring(centres, np.zeros(3))
    kinds[1] = kinds[1].copy()
    kinds[1][4] = np.nan
    with pytest.raises(ValueError):
        pr.segment_lines(kinds, centres, PERIOD, 1.2e-9, centres[-1] + 2e-9)
    with pytest.raises(ValueError):
        pr.pulse_shifts(np.zeros((2, 4)), np.zeros((2, 4)), PERIOD, centres)


def sine_curve(count, amplitude=2.0, middle=10.0):
    x = pr.wrap(np.linspace(0, SPAN_PS, count, endpoint=False), SPAN_PS)
    return x, amplitude * np.sin(2 * math.pi * (x - middle) / SPAN_PS) - 1.0


def test_lock_region_and_beta():
    x, s = sine_curve(96)
    early, late, height = pr.lock_region(x, s, SPAN_PS)
    assert early == pytest.approx(10.0 - SPAN_PS / 4, abs=0.6)
    assert late == pytest.approx(10.0 + SPAN_PS / 4, abs=0.6)
    assert height == pytest.approx(4.0, abs=0.01)
    beta = pr.slope_at(x, s, SPAN_PS, 10.0)
    assert beta == pytest.approx(2 * math.pi * 2.0 / SPAN_PS, rel=0.02)
    assert pr.shift_at(x, s, SPAN_PS, 10.0) == pytest.approx(-1.0, abs=0.02)


def test_lock_region_wraps():
    x, s = sine_curve(96, middle=40.0)
    early, late, height = pr.lock_region(x, s, SPAN_PS)
    assert late - early == pytest.approx(SPAN_PS / 2, abs=0.6)
    assert pr.wrap(late, SPAN_PS) == pytest.approx(pr.wrap(40.0 + SPAN_PS / 4, SPAN_PS), abs=0.6)


def test_curve_input_fails():
    x, s = sine_curve(8)
    with pytest.raises(ValueError):
        pr.lock_region(x, s[:-1], SPAN_PS)
    with pytest.raises(ValueError):
        pr.lock_region(x[:3], s[:3], SPAN_PS)
    s[2] = np.nan
    with pytest.raises(ValueError):
        pr.lock_region(x, s, SPAN_PS)
    x, s = sine_curve(8)
    with pytest.raises(ValueError):
        pr.slope_at(x, s, SPAN_PS, 10.0, reach=5.0)


def test_decision_instant():
    x = np.linspace(-20, 40, 25)
    crossed = x < 17.0
    instant, bracket, misfits = pr.decision_instant(x, crossed)
    assert bracket[0] < 17.0 < bracket[1]
    assert instant == pytest.approx(17.0, abs=1.3)
    assert misfits == 0
    crossed[3] = False
    assert pr.decision_instant(x, crossed)[2] == 1


def test_decision_instant_fails_without_flip():
    x = np.linspace(-20, 40, 10)
    with pytest.raises(ValueError):
        pr.decision_instant(x, np.ones(10, dtype=bool))
    with pytest.raises(ValueError):
        pr.decision_instant(x, np.ones(9, dtype=bool))


def test_crossed_polarity():
    samples = np.array([0.7, 0.7, 0.7, 0.7, 0.0, 0.0, 0.0, 0.0])
    kinds = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    assert list(pr.crossed_before_decision(samples, kinds, 0.35)) == [True, True, False, False,
                                                                       False, False, True, True]


def test_schedule_reaches_targets():
    x, s = sine_curve(48)
    targets = np.array([5.0, 0.0, 12.0, 20.0, -8.0])
    delays = pr.schedule(targets[0], targets, x, s, SPAN_PS)
    position = targets[0]
    for delay, target in zip(delays, targets[1:]):
        assert 0 <= delay < SPAN_PS
        position = pr.wrap(position - pr.shift_at(x, s, SPAN_PS, position) - delay, SPAN_PS)
        assert position == pytest.approx(target, abs=1e-9)


def test_span_needs_known_pairs():
    assert pr.span_of((0, 3), PERIOD) == pytest.approx(PERIOD / 4)
    assert pr.span_of((0,), PERIOD) == pytest.approx(PERIOD / 2)
    with pytest.raises(ValueError):
        pr.span_of((0, 1), PERIOD)


def test_flip_bracket_either_polarity():
    x = np.array([-30.0, -12.0, 4.0, 25.0])
    crossed = x < 0.0
    assert pr.flip_bracket(x, crossed) == (-12.0, 4.0)
    assert pr.flip_bracket(x, ~crossed) == (-12.0, 4.0)
    assert pr.flip_bracket(x, np.ones(4, dtype=bool)) is None


def test_coarse_step_spreads_the_pulses_for_any_mean_shift():
    print("five coarse pulses at mean shifts from -0.2 to 0 of the spacing")
    step = pr.COARSE_STEP * SPAN_PS
    for fraction in np.linspace(-0.2, 0.0, 21):
        pull = fraction * SPAN_PS
        positions = [7.0]
        for _ in range(pr.COARSE - 1):
            positions.append(float(pr.wrap(positions[-1] - pull - step, SPAN_PS)))
        placed = np.sort(pr.wrap(positions, SPAN_PS))
        gaps = np.diff(np.concatenate([placed, [placed[0] + SPAN_PS]]))
        assert gaps.max() <= SPAN_PS / 3 + 1e-9, fraction


def test_dense_targets_split_the_bracket_first():
    x, s = sine_curve(4, middle=5.0)
    crossed = x < 0.0
    low, high = pr.flip_bracket(x, crossed)
    targets = pr.dense_targets(x, s, crossed, SPAN_PS, 6)
    assert targets.size == 6
    assert np.all((targets[:3] > low) & (targets[:3] < high))
    assert abs(targets[0] - (low + high) / 2) < (high - low) / 4
    everything = np.sort(pr.wrap(np.concatenate([x, targets]), SPAN_PS))
    gaps = np.diff(np.concatenate([everything, [everything[0] + SPAN_PS]]))
    assert gaps.max() <= SPAN_PS / 4 + 1e-9


def test_two_dense_targets_both_split_the_bracket():
    x, s = sine_curve(4, middle=5.0)
    crossed = x < 0.0
    low, high = pr.flip_bracket(x, crossed)
    targets = pr.dense_targets(x, s, crossed, SPAN_PS, 2)
    third = (high - low) / 3
    assert np.sort(targets) == pytest.approx([low + third, low + 2 * third])


def test_dense_targets_without_a_flip_fill_gaps():
    x, s = sine_curve(4)
    targets = pr.dense_targets(x, s, np.zeros(4, dtype=bool), SPAN_PS, 4)
    assert np.unique(np.round(targets, 6)).size == 4
    assert not np.any(np.isin(np.round(targets, 6), np.round(x, 6)))


def test_phase_response_needs_a_budget():
    with pytest.raises(ValueError, match="budget"):
        pr.phase_response(None, 12, 400, pr.QUARTER, 2.9e9, points=pr.COARSE + pr.RUN_COST + 1)


def sine_ring(t, period, amplitude=0.35, middle=0.2):
    """Six differential pairs 30 degrees apart, pair 0 rising through zero at t = 0."""
    data = {}
    for k, (a, b) in enumerate(pr.PAIRS):
        phase = 2 * math.pi * t / period - math.radians(30.0 * k)
        data[a] = middle + amplitude / 2 * np.sin(phase)
        data[b] = middle - amplitude / 2 * np.sin(phase)
    return data


def test_sampler_reads_follow_the_pairs():
    t = np.linspace(0, 6e-9, 60001)
    data = sine_ring(t, PERIOD)
    for k, (a, b) in enumerate(pr.PAIRS):
        # make each sampler hold its pair's sign, sampler 0 reversed
        sign = np.sign(np.interp(t - pr.DECISION_READ, t, data[a] - data[b]))
        data[pr.SAMPLERS[k]] = 0.35 + 0.35 * (-sign if k == 0 else sign)
    strobes = np.array([2.0e-9, 2.9e-9, 3.7e-9, 4.45e-9])
    lags, answers = pr.sampler_reads(t, data, strobes, 0.35)
    assert lags.shape == answers.shape == (4, 6)
    assert np.all((lags >= 0) & (lags < PERIOD))
    expected = (lags % PERIOD) < PERIOD / 2
    assert np.array_equal(answers[:, 1:], expected[:, 1:])
    assert np.array_equal(answers[:, 0], ~expected[:, 0])


def test_pair_levels_give_swing_and_common_mode():
    t = np.linspace(0, 8e-9, 80001)
    data = sine_ring(t, PERIOD)
    centres = np.array([4.0e-9, 6.0e-9])

    # disturb the pairs inside the pulse windows, which the windows must leave out
    for a, _ in pr.PAIRS:
        data[a] = np.where((t > centres[0] - 0.05e-9) & (t < centres[0] + 0.8e-9), 0.7, data[a])
    slopes, levels = pr.pair_levels(t, data, pr.quiet_windows(centres, 8e-9))
    assert slopes * PERIOD / (2 * math.pi) == pytest.approx(np.full(6, 0.35), rel=1e-3)
    assert levels == pytest.approx(np.full(6, 0.2), abs=2e-3)


def test_merge_keeps_one_row_a_pulse():
    def run(count):
        return {"centres": np.arange(count) * 2e-9, "width_ps": np.full(count, 34.0),
                "crossing_ps": np.zeros(count), "kind": np.zeros(count, dtype=int),
                "shift_ps": np.zeros(count), "spread_ps": np.zeros(count),
                "crossed": np.zeros(count, dtype=bool), "strobe_ps": np.zeros(count),
                "phase_deg": np.zeros(count), "ref_strobe_ps": np.zeros(count),
                "sampler_lags": np.zeros((count, 6)),
                "sampler_reads": np.zeros((count, 6), dtype=bool),
                "pair_slopes": np.ones((1, 6)), "pair_levels": np.ones((1, 6)),
                "period": PERIOD, "seconds": 1.0, "name": "run"}
    merged = pr.merge(run(5), run(4))
    assert merged["sampler_lags"].shape == (9, 6)
    assert merged["pair_slopes"].shape == (2, 6)
    assert merged["crossing_ps"].size == 9


def test_reference_edges_start_at_the_lead():
    edges = pr.reference_edges(PERIOD, 0.0, np.full(3, 20e-12), first=2.45e-9)
    assert edges[0] == pytest.approx(2.45e-9)
    assert np.diff(edges) == pytest.approx(np.full(3, round(pr.SPACING / PERIOD) * PERIOD + 20e-12))
    assert pr.reference_edges(PERIOD, 0.0, np.zeros(1))[0] == pytest.approx(pr.FIRST_EDGE)


def test_three_dense_targets_all_split_the_bracket():
    print("three aimed pulses inside a coarse bracket")
    x, s = sine_curve(4, middle=5.0)
    crossed = x < 0.0
    low, high = pr.flip_bracket(x, crossed)
    targets = pr.dense_targets(x, s, crossed, SPAN_PS, 3)
    quarter = (high - low) / 4
    assert np.sort(targets) == pytest.approx([low + quarter, low + 2 * quarter, low + 3 * quarter])


def test_coarse_run_spreads_its_pulses_from_the_lead(monkeypatch):
    print("coarse run: five pulses 0.4 of the crossing spacing apart beyond whole cycles")
    seen = {}

    def measured_run(sim, name, band, fine, pairs, period, edges, start):
        seen.update(name=name, pairs=pairs, period=period, edges=edges, start=start)
        return {"name": name}

    monkeypatch.setattr(pr, "measured_run", measured_run)
    pr.coarse_run(None, 12, 472, pr.FALLBACK, 3.2e9, lead=2.45e-9)
    period = 1 / 3.2e9
    whole = round(pr.SPACING / period) * period
    assert seen["name"] == "phase_a_b12_f472"
    assert seen["edges"].size == pr.COARSE
    assert seen["edges"][0] == pytest.approx(2.45e-9)
    assert np.diff(seen["edges"]) == pytest.approx(np.full(4, whole + 0.4 * period / 2))
    assert seen["start"] == pytest.approx(2.45e-9 - (pr.FIRST_EDGE - pr.START_FIT))


def test_dense_targets_fill_the_gap_past_the_highest_coarse_point():
    print("fallback coarse run at ss with the filtered feed: peak at the last point before a gap")
    # Crossing positions, shifts and decisions of the five coarse pulses of that run, in ps.
    x = np.array([5.40, -54.61, 49.16, -4.84, -59.65])
    s = np.array([-1.575, -7.312, -5.597, -4.669, -7.167])
    crossed = np.array([False, True, False, True, True])
    targets = pr.dense_targets(x, s, crossed, 156.3, 5)
    beyond = targets[(targets > 5.40) & (targets < 49.16)]
    assert beyond.size == 1 and beyond[0] > 10.0
