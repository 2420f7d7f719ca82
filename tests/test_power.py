"""Power bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402

PERIOD = 2.5e-9
START = 1.0e-9


def square(cycles, high, low, duty=0.5, points=200):
    """A square wave current on an uneven time grid, starting at START."""
    grid = np.linspace(0.0, 1.0, points, endpoint=False) ** 1.3
    t = START + PERIOD * np.concatenate([k + grid for k in range(cycles)] + [[cycles]])
    phase = ((t - START) / PERIOD) % 1.0
    return t, np.where(phase < duty, high, low)


def test_constant_current():
    print("constant 3 mA over 8 cycles")
    t = np.linspace(0.0, 30e-9, 3001)
    mean, cycles = power.cycle_mean(t, np.full(t.size, 3e-3), START, START + 8 * PERIOD, PERIOD)
    assert cycles == 8
    assert mean == pytest.approx(3e-3, rel=1e-12)


def test_square_wave_whole_cycles():
    print("square wave, 5 mA for a quarter of each cycle and 1 mA for the rest")
    t, current = square(10, 5e-3, 1e-3, duty=0.25, points=4000)
    mean, cycles = power.cycle_mean(t, current, START, START + 8 * PERIOD, PERIOD)
    assert cycles == 8
    assert mean == pytest.approx(2e-3, rel=2e-3)


def test_square_wave_edges_swapped():
    print("the same wave with its levels swapped reads 4 mA")
    t, current = square(10, 1e-3, 5e-3, duty=0.25, points=4000)
    mean, _ = power.cycle_mean(t, current, START, START + 8 * PERIOD, PERIOD)
    assert mean == pytest.approx(4e-3, rel=2e-3)


def test_window_cut_to_whole_cycles():
    print("8.5 cycles of window are cut to 8")
    t, current = square(10, 5e-3, 1e-3, duty=0.5, points=4000)
    mean, cycles = power.cycle_mean(t, current, START, START + 8.5 * PERIOD, PERIOD)
    assert cycles == 8
    assert mean == pytest.approx(3e-3, rel=2e-3)


def test_window_shorter_than_a_cycle_fails():
    print("0.9 cycles of window fails")
    t, current = square(4, 5e-3, 1e-3)
    with pytest.raises(ValueError, match="no whole period"):
        power.cycle_mean(t, current, START, START + 0.9 * PERIOD, PERIOD)


def test_window_past_the_data_fails():
    print("a window running past the data fails")
    t, current = square(4, 5e-3, 1e-3)
    with pytest.raises(ValueError, match="outside the data"):
        power.cycle_mean(t, current, START, START + 6 * PERIOD, PERIOD)


def test_missing_or_garbled_waveform_fails():
    print("empty, short, NaN and mismatched waveforms fail")
    t, current = square(4, 5e-3, 1e-3)
    for times, values in (([], []), ([START], [1e-3]), (t, current[:-1])):
        with pytest.raises(ValueError):
            power.cycle_mean(times, values, START, START + PERIOD, PERIOD)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        power.cycle_mean(t, garbled, START, START + PERIOD, PERIOD)
    with pytest.raises(ValueError, match="not positive"):
        power.cycle_mean(t, current, START, START + PERIOD, 0.0)


def test_share_error():
    print("shares of 4 and 1 mW against 5.05 and 4.95 mW")
    assert power.share_error_pct(5.05, [4.0, 1.0]) == pytest.approx(0.990, rel=1e-3)
    assert power.share_error_pct(4.95, [1.0, 4.0]) == pytest.approx(1.010, rel=1e-3)
    assert power.share_error_pct(5.0, [4.0, 1.0]) == 0.0


def test_share_error_bad_input_fails():
    print("no shares, a NaN share and a zero total fail")
    with pytest.raises(ValueError):
        power.share_error_pct(5.0, [])
    with pytest.raises(ValueError):
        power.share_error_pct(5.0, [4.0, float("nan")])
    with pytest.raises(ValueError):
        power.share_error_pct(0.0, [0.0])


def locked_edges(cycles, ratio, error=0.0, offset=37e-12):
    out_period = PERIOD / ratio / (1 + error)
    reference = START + PERIOD * np.arange(cycles + 1)
    output = START + offset - out_period + out_period * np.arange(int(cycles * ratio * 1.1) + 3)
    return output, reference


def test_edge_counts_locked():
    print("ten edges in each of 8 cycles")
    output, reference = locked_edges(8, 10)
    assert list(power.edge_counts(output, reference)) == [10] * 8
    assert power.lock_error_ppm(output, reference, 10) == pytest.approx(0.0, abs=1e-6)


def test_edge_counts_off_ratio():
    print("a ring 0.5 % fast gains an edge in the window, one 0.5 % slow loses one")
    output, reference = locked_edges(30, 10, error=0.005)
    counts = power.edge_counts(output, reference)
    assert counts.sum() > 300 and counts.max() == 11 and counts.min() == 10
    output, reference = locked_edges(30, 10, error=-0.005)
    counts = power.edge_counts(output, reference)
    assert counts.sum() < 300 and counts.min() == 9 and counts.max() == 10


def test_lock_error_known_answer():
    print("+100 ppm and -250 ppm read back with their signs")
    output, reference = locked_edges(8, 10, error=100e-6)
    assert power.lock_error_ppm(output, reference, 10) == pytest.approx(100.0, rel=1e-3)
    output, reference = locked_edges(8, 10, error=-250e-6)
    assert power.lock_error_ppm(output, reference, 10) == pytest.approx(-250.0, rel=1e-3)
    output, reference = locked_edges(8, 5)
    assert power.lock_error_ppm(output, reference, 10) == pytest.approx(-5e5, rel=1e-6)


def test_edges_missing_or_garbled_fail():
    print("no output, output not covering the window, one reference edge, NaN, unordered")
    output, reference = locked_edges(8, 10)
    for out, ref in (([], reference), (output[:40], reference), (output, reference[:1]),
                     (np.where(np.arange(output.size) == 5, np.nan, output), reference),
                     (output[::-1], reference)):
        with pytest.raises(ValueError):
            power.edge_counts(out, ref)


def test_split_supply():
    print("every instance on vdd gets its own branch; a bare device on vdd fails")
    netlist = "\n".join(["* title", ".subckt blk a b vdd vss", "x1 a b vdd vss inv",
                         "x2 b a", "+ vdd vss inv", "x3 a vss res", "Cw a vss 1f", ".ends blk", ""])
    text, split = power.split_supply(netlist, "blk")
    assert split == ["x1", "x2"]
    assert "x1 a b vdd_x1 vss inv" in text and "x2 b a vdd_x2 vss inv" in text
    assert "Vp_x1 vdd vdd_x1 0" in text and "Vp_x2 vdd vdd_x2 0" in text
    assert "x3 a vss res" in text
    with pytest.raises(power.BenchError, match="outside every block"):
        power.split_supply(netlist.replace("Cw a vss", "Cw a vdd"), "blk")
    with pytest.raises(power.BenchError, match="no subcircuit"):
        power.split_supply(netlist, "other")


def test_every_block_of_the_top_has_one_share():
    print("the committed top and ring split into the shares")
    levels = {level: power.split_supply((ROOT / f"spice/{level}.sp").read_text(), level)[1]
              for level in ("top", "ring")}
    members, _ = power.share_members(levels)
    assert sum(len(branches) for branches in members.values()) == \
        len(levels["top"]) + len(levels["ring"]) - 1
    assert len(members["tap_buf"]) == 6 and len(members["ring"]) == 2
