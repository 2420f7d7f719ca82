"""DAC bench step and jump figures"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from dac import (COARSE_CELLS, TRACK_CELLS, dac_lines, dac_states, edge_response,  # noqa: E402
                 jump_figure, larger_of, line_source, recentre_jumps, recentre_levels,
                 step_figures, tracking_steps)
from simulator import BenchError  # noqa: E402


def seeded_currents(step, seeds, spread, rng):
    """Tracking-code currents of a nominal circuit and seeded ones with cell errors."""
    nominal = np.arange(TRACK_CELLS + 1) * step
    cells = step * (1 + spread * rng.standard_normal((seeds, TRACK_CELLS)))
    rows = np.concatenate([np.zeros((seeds, 1)), np.cumsum(cells, axis=1)], axis=1)
    return nominal, rows


def test_steps_from_currents():
    print("checking steps from a cumulative current")
    steps = tracking_steps([1.0, 1.5, 2.5, 2.75])
    assert steps == pytest.approx([0.5, 1.0, 0.25])
    rows = tracking_steps([[0, 1, 3], [0, 2, 2]])
    assert rows.tolist() == [[1, 2], [2, 0]]


def test_larger_of_takes_the_worse_side():
    print("checking the larger-of rule on both sides")
    seeds = np.array([[1.0], [1.1], [0.9], [1.0]])
    sigma = seeds.std(ddof=1)
    assert larger_of([1.0], seeds, "low")[0] == pytest.approx(1.0 - 3 * sigma)
    assert larger_of([1.0], seeds, "high")[0] == pytest.approx(1.0 + 3 * sigma)

    # one far seed beats 3 sigma of the rest
    seeds = np.array([[1.0]] * 9 + [[0.1]])
    assert larger_of([1.0], seeds, "low")[0] == pytest.approx(
        min(0.1, 1.0 - 3 * seeds.std(ddof=1)))


def test_larger_of_refuses_bad_input():
    print("checking refused inputs")
    with pytest.raises(BenchError):
        larger_of([1.0], [[1.0], [1.0]], "low")
    with pytest.raises(BenchError):
        larger_of([1.0, 1.0], [[1.0], [1.0], [1.0]], "low")
    with pytest.raises(BenchError):
        larger_of([1.0], [[1.0], [np.nan], [1.0]], "low")
    with pytest.raises(BenchError):
        larger_of([1.0], [[1.0], [1.0], [1.0]], "middle")


def test_step_figures_even_cells():
    print("checking the step figures of a matched segment")
    nominal = np.arange(TRACK_CELLS + 1) * 2.0
    seeds = np.tile(nominal, (30, 1))
    figures = step_figures(nominal, seeds)
    assert figures["step"] == pytest.approx(2.0)
    assert figures["min_ratio"] == pytest.approx(1.0)
    assert figures["max_ratio"] == pytest.approx(1.0)


def test_step_figures_find_a_backward_step():
    print("checking that a step backwards gives a negative ratio")
    nominal, seeds = seeded_currents(1.0, 30, 0.05, np.random.default_rng(3))
    seeds[7, 41:] -= 1.5
    figures = step_figures(nominal, seeds)
    assert figures["min_ratio"] < 0
    assert figures["worst_low_code"] == 41
    assert figures["max_ratio"] < 2


def test_step_figures_spread():
    print("checking the ratios of a 10 % cell spread")
    nominal, seeds = seeded_currents(1.0, 30, 0.1, np.random.default_rng(5))
    figures = step_figures(nominal, seeds)
    assert 0.4 < figures["min_ratio"] < 0.75
    assert 1.25 < figures["max_ratio"] < 1.6


def test_jump_figure_known_answers():
    print("checking the jump figure on signed jumps")

    # the worst seed wins in the negative column, whichever column comes first
    nominal = np.array([0.5, -1.0])
    seeds = np.array([[0.0, -10.0], [1.0, -10.0], [2.0, -10.0]])
    assert jump_figure(nominal, seeds) == pytest.approx(10.0)
    assert jump_figure(nominal[::-1], seeds[:, ::-1]) == pytest.approx(10.0)

    # 3 sigma wins: |0.5| + 3 * 1 beats the worst seed of 2
    assert jump_figure([0.5, 0.1], [[0.0, 0.1], [1.0, 0.1], [2.0, 0.1]]) == pytest.approx(3.5)
    assert jump_figure([0.1, -0.5], [[0.1, 0.0], [0.1, -1.0], [0.1, -2.0]]) == pytest.approx(3.5)


def test_jump_figure_refuses_bad_input():
    print("checking refused jump inputs")
    with pytest.raises(BenchError):
        jump_figure([0.1], [[0.1], [0.2]])
    with pytest.raises(BenchError):
        jump_figure([0.1, 0.2], [[0.1], [0.2], [0.3]])
    with pytest.raises(BenchError):
        jump_figure([0.1], [[0.1], [np.nan], [0.3]])
    with pytest.raises(BenchError):
        jump_figure([np.inf], [[0.1], [0.2], [0.3]])


def test_recentre_jumps_pair_the_right_states():
    print("checking which states a re-centre jump joins")

    # currents of coarse count k at tracking level L: 100 k + L, so a re-centre up from level 9
    # to level 5 adds 100 - 4 and one down from level 1 to level 5 takes off 100 - 4
    levels = (1, 5, 9)
    counts = np.arange(4)
    coarse = {level: np.array([100.0 * counts + level]) for level in levels}
    jumps = recentre_jumps(coarse, levels)
    assert jumps.tolist() == [[96.0, 96.0, 96.0, -96.0, -96.0, -96.0]]

    # a cell worth more at one count shows in both of its jumps, with opposite signs
    coarse[5] = coarse[5] + np.array([0.0, 0.0, 3.0, 0.0])
    jumps = recentre_jumps(coarse, levels)
    assert jumps.tolist() == [[96.0, 99.0, 96.0, -96.0, -96.0, -93.0]]


def test_recentre_jumps_refuse_bad_input():
    print("checking refused coarse tables")
    table = np.zeros((2, 4))
    with pytest.raises(BenchError):
        recentre_jumps({1: table, 5: table}, (1, 5, 9))
    with pytest.raises(BenchError):
        recentre_jumps({1: table, 5: table, 9: np.zeros((2, 3))}, (1, 5, 9))
    with pytest.raises(BenchError):
        recentre_jumps({1: table[0], 5: table[0], 9: table[0]}, (1, 5, 9))


def test_states_and_levels():
    print("checking the sweep states and re-centre levels")
    levels = recentre_levels(32)
    assert levels == (20, 52, 84)
    states = dac_states(levels)
    assert len(states) == TRACK_CELLS + 1 + 3 * (COARSE_CELLS + 1) + 2
    assert states[TRACK_CELLS + 1] == (0, 20)
    with pytest.raises(BenchError):
        recentre_levels(TRACK_CELLS)


def test_line_source_follows_the_index():
    print("checking a code line's table")
    states = [(0, 0), (0, 1), (0, 2), (1, 0)]
    line = line_source("t1", "nt1", states, 1, 1, 0.7)
    table = [float(x) for x in line.split("pwl(V(index), ")[1].rstrip(")").split(",")]
    points = list(zip(table[::2], table[1::2]))
    assert points[0] == (-1.0, 0.7)
    assert np.interp(1, *zip(*points)) == pytest.approx(0.7)
    assert np.interp(2, *zip(*points)) == pytest.approx(0.0)
    assert np.interp(3, *zip(*points)) == pytest.approx(0.7)


def settling_edge(rise):
    """A level of 1 that moves by rise at 5 ns and settles with a 1 ns time constant."""
    time = np.linspace(0, 20e-9, 4001)
    after = np.clip(time - 5e-9, 0, None)
    return time, 1.0 + rise * (1 - np.exp(-after / 1e-9))


def test_edge_response_known_answers():
    print("checking the change read after an edge")
    for rise in (2e-7, -2e-7):
        time, values = settling_edge(rise)
        changes = edge_response(time, values, 5e-9, (1e-9, 10e-9))
        assert changes[0] == pytest.approx(rise * (1 - np.exp(-1)), rel=1e-4)
        assert changes[1] == pytest.approx(rise * (1 - np.exp(-10)), rel=1e-4)


def test_edge_response_refuses_bad_input():
    print("checking refused waveforms")
    time, values = settling_edge(1.0)
    with pytest.raises(BenchError):
        edge_response(time, values[:-1], 5e-9, (1e-9,))
    with pytest.raises(BenchError):
        edge_response(time, np.where(time > 8e-9, np.nan, values), 5e-9, (1e-9,))
    with pytest.raises(BenchError):
        edge_response(time[::-1], values[::-1], 5e-9, (1e-9,))
    with pytest.raises(BenchError):
        edge_response(time, values, 5e-9, (1e-9, 100e-9))
    with pytest.raises(BenchError):
        edge_response(time, values, 0.5e-9, (1e-9,))


def test_dac_lines_drive_every_line():
    print("checking that every code line goes through its drive resistance")

    class Corner:
        corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}

    states = [(14, 52), (14, 53)]
    plain = dac_lines(Corner, 0.37, states, "plain")
    driven = dac_lines(Corner, 0.37, states, "driven", "PWL(0 0 1n 1)", 2500)
    resistors = [line for line in driven if line.startswith("R")]
    assert len(resistors) == COARSE_CELLS + TRACK_CELLS
    assert "Rnt52 dnt52 nt52 2500" in resistors
    assert not any(line.startswith("R") for line in plain)
    assert "Vindex index 0 PWL(0 0 1n 1)" in driven
    assert any(line.startswith("Bt52 dnt52 0 ") for line in driven)
    assert any(line.startswith("Bt52 nt52 0 ") for line in plain)



def test_nodeset_from_written_voltages(tmp_path):
    import dac
    written = tmp_path / "bias_op.txt"
    written.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 0.735\n"
                       ".ic v(xbias.pa) = 0.682686\n.ic v(vbp) = 0.309724\n")
    path = tmp_path / "nodeset.txt"
    dac.write_nodeset(written, path)
    lines = path.read_text().splitlines()
    assert lines == [".nodeset v(vdd)=0.735", ".nodeset v(xbias.pa)=0.682686",
                     ".nodeset v(vbp)=0.309724"]


def test_nodeset_without_vbp_fails(tmp_path):
    import dac
    written = tmp_path / "bias_op.txt"
    written.write_text(".ic v(vdd) = 0.735\n.ic v(xbias.pa) = garbled\n")
    with pytest.raises(dac.BenchError):
        dac.write_nodeset(written, tmp_path / "nodeset.txt")
