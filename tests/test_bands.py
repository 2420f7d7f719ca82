"""Bands bench helper tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bands  # noqa: E402


def ring_waves(time, periods, starts):
    """Twelve ring phases, 30 degrees apart, whose period steps at the segment starts."""
    cycles = np.zeros_like(time)
    for index, period in enumerate(periods):
        span = np.clip(time - starts[index], 0, starts[index + 1] - starts[index])
        cycles += span / period
    return [0.2 + 0.2 * np.sin(2 * math.pi * (cycles - k / 12)) for k in range(12)]


def test_segment_periods():
    periods = [150e-12, 400e-12, 1000e-12]
    lengths = [3 * period for period in periods]
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    time = np.linspace(0, starts[-1], 40000)
    waves = ring_waves(time, periods, starts)
    result = bands.segment_periods(time, waves, starts, periods)
    for (period, count), expected in zip(result, periods):
        assert period == pytest.approx(expected, rel=1e-3)
        assert count >= 10


def test_segment_periods_too_short():
    time = np.linspace(0, 1e-9, 4000)
    waves = ring_waves(time, [400e-12], [0.0, 1e-9])
    (period, count), = bands.segment_periods(time, waves, [0.0, 1e-9], [0.9e-9])
    assert count == 0
    assert math.isnan(period)


def test_period_line():
    line = bands.PeriodLine()
    line.add(0, 100e-12)
    shortest, longest = line.bounds(3)
    assert shortest == pytest.approx(100e-12)
    assert longest == pytest.approx(100e-12 * (1 + 3 * bands.FIRST_SLOPE))
    for band in range(1, 6):
        line.add(band, 100e-12 + band * 10e-12)
    assert line.bounds(10) == pytest.approx((200e-12, 200e-12))


def test_band_pwl():
    text = bands.band_pwl(1, [0, 2, 3], [0.0, 1e-9, 2e-9, 3e-9], 0.7)
    assert text.startswith("Vband1 band1_n_in 0 PWL(")
    values = [float(word) for word in text[text.index("(") + 1:-1].split()]
    levels = values[1::2]
    assert levels == [0.7, 0.7, 0.0, 0.0, 0.0, 0.0]


def test_search_margins():
    table = [(0, 3.0e9, 3.4e9), (1, 2.8e9, 3.2e9)]
    rows = bands.search_margins(table, {32: (32, 1, 512, False), 31: (31, 0, 100, False)})
    assert [row[0] for row in rows] == [31, 32]
    assert rows[0][6] == pytest.approx((3.1e9 - 3.0e9) / 3.1e9 * 100)
    assert rows[1][6] == pytest.approx((3.2e9 - 3.2e9) / 3.2e9 * 100)


def test_search_margins_own_target():
    table = [(0, 2.7e9, 3.1e9)]
    (row,) = bands.search_margins(table, {29: (28, 0, 300, False)})
    assert row[1] == 28
    assert row[6] == pytest.approx((2.9e9 - 2.7e9) / 2.9e9 * 100)


def every_search():
    return {ratio: (ratio, 10, 500, False) for ratio in range(bands.FIRST_RATIO,
                                                              bands.LAST_RATIO + 1)}


def test_check_searches():
    bands.check_searches(every_search())


def test_check_searches_failed():
    found = every_search()
    found[31] = (31, 10, 500, True)
    with pytest.raises(bands.BenchError, match="31/4 search failed"):
        bands.check_searches(found)


def test_check_searches_other_ratio():
    found = every_search()
    found[29] = (28, 12, 200, False)
    with pytest.raises(bands.BenchError, match="29/4 was searched at 28/4"):
        bands.check_searches(found)


def test_check_searches_missing_target():
    found = every_search()
    del found[35]
    with pytest.raises(bands.BenchError, match="35/4 has no search"):
        bands.check_searches(found)


def test_check_searches_extra_ratio():
    found = every_search()
    found[41] = (41, 0, 900, False)
    with pytest.raises(bands.BenchError, match="41/4 is not a target"):
        bands.check_searches(found)


def test_failed_search_from_testbench(tmp_path, monkeypatch):
    lines = []
    for ratio in range(bands.FIRST_RATIO, bands.LAST_RATIO + 1):
        if ratio == 31:
            lines.append("search ratio=31 searched=31 band=14 fine=1023 failed")
        elif ratio == 33:
            lines.append("search ratio=33 timeout state=3")
        else:
            lines.append(f"search ratio={ratio} searched={ratio} band=10 fine=500")
    lines += ["search_f_max_hz = 4.100000e+09", "VCD info: $finish called"]

    # stand in for iverilog and vvp with the testbench's own report lines
    def run(command, **_):
        print(f"  stand-in for {command[0]}")
        return subprocess.CompletedProcess(command, 0, stdout="\n".join(lines) + "\n")

    monkeypatch.setattr(bands.subprocess, "run", run)
    table = [(band, 2.0e9, 3.0e9) for band in range(64)]
    found, fastest = bands.run_search(tmp_path, table)
    assert fastest == pytest.approx(4.1e9)
    assert found[31] == (31, 14, 1023, True)
    assert 33 not in found
    with pytest.raises(bands.BenchError) as error:
        bands.check_searches(found)
    assert "31/4 search failed" in str(error.value)
    assert "33/4 has no search" in str(error.value)


def synthetic_table():
    """Band centres halfway between the 100 MHz targets, so no search step is a close call."""
    table = []
    for band in range(64):
        middle = 4.55e9 - 0.1e9 * band if band <= 25 else 2.05e9 * 0.97**(band - 25)
        table.append((band, middle / 1.065, middle * 1.065))
    return table


def test_logic_search(tmp_path):
    table = synthetic_table()
    found, fastest = bands.run_search(tmp_path, table, window=1)
    for ratio in range(bands.FIRST_RATIO, bands.LAST_RATIO + 1):
        target = ratio / 4 * bands.REF_HZ
        expected = max(band for band, low, high in table if (low + high) / 2 >= target)
        searched, band, fine, failed = found[ratio]
        assert searched == ratio
        assert not failed
        assert band == expected, f"ratio {ratio}"
        low, high = table[band][1:]
        frequency = low + (high - low) * fine / bands.FINE_TOP
        assert frequency == pytest.approx(target, rel=3e-3), f"ratio {ratio}"
    assert fastest >= max(row[2] for row in table if row[0] == found[bands.LAST_RATIO][1])


def test_logic_search_gap(tmp_path):
    table = []
    for band, low, high in synthetic_table():
        if 2.95e9 < (low + high) / 2 < 3.3e9:
            low, high = 1.2 * low, 1.2 * high
        table.append((band, low, high))
    found, _ = bands.run_search(tmp_path, table, window=1)
    print(f"  search at 31/4: {found[31]}")
    assert found[31][3]
    with pytest.raises(bands.BenchError, match="31/4 search failed"):
        bands.check_searches(found)


def test_one_step_frequencies_rerun_all_at_a_collapsed_step(monkeypatch):
    print("one run collapses to a smaller step, and every run goes again at it")
    calls = []

    def fake(sim, name, period, scale, step=None, band=0, fine=0):
        used = 1e-12 if name == "up" and step != 1e-12 else (step or 3e-12)
        calls.append((name, used))
        return 1e9 * scale + fine, used

    monkeypatch.setattr(bands, "supply_frequency", fake)
    runs = [("mid", 10, 1.0), ("up", 10, 1.01)]
    found, step = bands.one_step_frequencies(None, runs, 1e-9, 5)
    assert step == 1e-12
    assert found == {"mid": 1e9 + 10, "up": 1.01e9 + 10}
    assert calls[-2:] == [("mid", 1e-12), ("up", 1e-12)]


def test_one_step_frequencies_fail_when_steps_never_agree(monkeypatch):
    steps = iter([3e-12, 2e-12, 1e-12, 0.5e-12])
    monkeypatch.setattr(bands, "supply_frequency",
                        lambda sim, name, period, scale, step=None, band=0, fine=0:
                        (1e9, next(steps)))
    with pytest.raises(bands.BenchError, match="different time steps"):
        bands.one_step_frequencies(None, [("mid", 0, 1.0), ("up", 0, 1.01)], 1e-9, 5)
