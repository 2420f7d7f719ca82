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
