"""Measurement helper tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

HEADER = " time            v(a)            v(b)           \n"


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return str(path)


def ring_edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


def test_read_wrdata(tmp_path):
    rows = "".join(f" {k * 1e-12:.8e}  {0.1 * k:.8e}  {-0.2 * k:.8e} \n" for k in range(5))
    data = measure.read_wrdata(write(tmp_path, HEADER + rows), ["v(b)"])
    assert set(data) == {"time", "v(b)"}
    assert data["time"][3] == pytest.approx(3e-12)
    assert data["v(b)"][4] == pytest.approx(-0.8)


@pytest.mark.parametrize("text, column", [
    (HEADER, "v(a)"),
    (HEADER + " 0 1 2\n 1e-12 3\n", "v(a)"),
    (HEADER + " 0 1 2\n 1e-12 3 x\n", "v(a)"),
    (HEADER + " 0 1 2\n 1e-12 nan 2\n", "v(a)"),
    (HEADER + " 0 1 2\n 0 3 4\n", "v(a)"),
    (HEADER + " 0 1 2\n 1e-12 3 4\n", "v(c)"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1e-12 3 1e-12 4\n", "v(a)"),
    (" 0 1 2\n 1e-12 3 4\n", "v(a)"),
    ("", "v(a)"),
])
def test_read_wrdata_garbled(tmp_path, text, column):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text), [column])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])


def test_crossings_sine():
    t = np.arange(0, 3e-9, 1e-12)
    v = np.sin(2 * math.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx(np.arange(3) * 1e-9 + 1e-9 / 12, abs=0.05e-12)
    assert fall == pytest.approx(np.arange(3) * 1e-9 + 5e-9 / 12, abs=0.05e-12)


def test_diff_crossings():
    t = np.arange(0, 3e-9, 1e-12)
    phase = 2 * math.pi * 1e9 * t
    rise = measure.diff_crossings(t, np.sin(phase), np.sin(phase - math.pi / 2), "rise")
    assert rise == pytest.approx(np.arange(1, 4) * 1e-9 - 1e-9 / 8, abs=0.05e-12)


@pytest.mark.parametrize("t, v, direction", [
    ([0, 1, 2], [0, 1, np.nan], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([], [], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_garbled(t, v, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, direction)


def test_frequency_least_squares():
    # one late last edge: endpoints would give 1.0111 ns, the fit 1 + 0.1 * 4.5 / 82.5 ns
    edges = np.arange(10) * 1e-9
    edges[-1] += 0.1e-9
    assert measure.frequency(edges) == pytest.approx(1 / (1e-9 * (1 + 0.45 / 82.5)), rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, 2e-9, 1e-9], [0, np.nan, 2e-9]])
def test_frequency_garbled(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


def test_freq_error_sign_and_window():
    reference = ring_edges(400e6, 200)
    # add a quarter-ratio phase pattern (29 output edges per 4 reference cycles)
    index = np.arange(1500)
    fast = ring_edges(2.9000290e9, 1500, 20e-12) + 3e-12 * np.sin(2 * math.pi * index / 29)
    slow = ring_edges(2.8999710e9, 1500, 20e-12)
    assert measure.freq_error_ppm(fast, reference, 29, 4, 80, 10e-9) == pytest.approx(10, abs=0.05)
    assert measure.freq_error_ppm(slow, reference, 29, 4, 80, 10e-9) == pytest.approx(-10, abs=0.05)

    # ignore edges before start_time
    early = np.concatenate([ring_edges(2.5e9, 20), fast[fast > 10e-9]])
    assert measure.freq_error_ppm(early, reference, 29, 4, 80, 10e-9) == pytest.approx(10, abs=0.05)

    for window, start in [(42, 0), (36, 0), (160, 100e-9)]:
        with pytest.raises(ValueError):
            measure.freq_error_ppm(fast, reference, 29, 4, window, start)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(fast[:100], reference, 29, 4, 80, 10e-9)


def test_edge_before():
    result = measure.edge_before([1.0, 2.0, 3.5], [0.5, 2.0, 2.5, 4.0])
    assert np.array_equal(result, [np.nan, 1.0, 2.0, 3.5], equal_nan=True)
    with pytest.raises(ValueError):
        measure.edge_before([], [1.0])


def offset_train(delays, period=2.5e-9):
    # put the last output edge delays[k] before reference edge k, plus an earlier decoy
    reference = np.arange(len(delays)) * period
    output = np.sort(np.concatenate([reference - delays, reference - delays - 1e-9]))
    return output, reference


@pytest.mark.parametrize("worst", [0, -1])
def test_phase_wander_worst_pair(worst):
    delays = np.full(16, 100e-12)
    delays[worst] += 30e-12
    delays[-1 - worst] += 20e-12
    output, reference = offset_train(delays)
    assert measure.phase_wander_ps(output, reference, 4, 0) == pytest.approx(30, abs=1e-6)


def test_phase_wander_slip():
    delays = np.full(16, 100e-12)
    delays[10:] += 345e-12
    output, reference = offset_train(delays)
    assert measure.phase_wander_ps(output, reference, 4, 0) == pytest.approx(345, abs=1e-6)


def test_phase_wander_start():
    delays = np.full(16, 100e-12)
    delays[:3] += 200e-12
    output, reference = offset_train(delays)
    assert measure.phase_wander_ps(output, reference, 4, 0) == pytest.approx(200, abs=1e-6)
    assert measure.phase_wander_ps(output, reference, 4, 7e-9) == pytest.approx(0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(output, reference, 4, 30e-9)


BANDS = [(0, 3.6e9, 4.1e9), (1, 3.2e9, 3.7e9), (2, 2.9e9, 3.25e9)]


@pytest.mark.parametrize("table, expected", [
    (BANDS, (2, 1)),
    (BANDS[::-1], (2, 1)),
    ([(4, 2.9e9, 3.25e9), (7, 3.6e9, 4.1e9), (1, 3.2e9, 3.7e9)], (4, 1)),
])
def test_band_overlap(table, expected):
    overlap, pair = measure.band_overlap_pct(table)
    assert overlap == pytest.approx(0.05 / 0.35 * 100)
    assert pair == expected
    assert measure.band_ends(table) == (2.9e9, 4.1e9)


GAP = (2, 2.9e9, 3.15e9)


@pytest.mark.parametrize("table", [BANDS[:2] + [GAP], [GAP] + BANDS[:2]])
def test_band_gap(table):
    overlap, pair = measure.band_overlap_pct(table)
    assert overlap == pytest.approx(-20)
    assert pair == (2, 1)


@pytest.mark.parametrize("table", [[], BANDS[:1], [(0, 3e9, 3e9), (1, 2e9, 3e9)], [(0, 3e9)]])
def test_band_garbled(table):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(table)


def test_supply_sensitivity():
    assert measure.supply_sensitivity(3e9, 3.024e9, 0.7, 0.707) == pytest.approx(0.8)
    assert measure.supply_sensitivity(3e9, 2.976e9, 0.7, 0.707) == pytest.approx(-0.8)
    with pytest.raises(ValueError):
        measure.supply_sensitivity(3e9, 3.1e9, 0.7, 0.7)
    with pytest.raises(ValueError):
        measure.supply_sensitivity(np.nan, 3.1e9, 0.7, 0.735)


REF_PERIOD = 2.5e-9


def pulled_edges(ratio, pull, cycles=64, pulse=0.3, start=1e-9):
    """Output edges of a ring that runs fast by pull (a share of the reference period) and is
    held still for pull * T_ref at a pulse in every reference cycle, and the reference edges."""
    hold = pull * REF_PERIOD
    period = (REF_PERIOD - hold) * 4 / ratio
    edges, pulses = [], 0
    for k in range(ratio * (cycles + 2) // 4):
        time = start + 0.37 * period + k * period + pulses * hold
        # every pulse before the edge holds it back
        while start + (pulses + pulse) * REF_PERIOD < time:
            pulses += 1
            time += hold
        edges.append(time)
    return np.array(edges), start + REF_PERIOD * np.arange(cycles + 1)


@pytest.mark.parametrize("ratio", [29, 39])
@pytest.mark.parametrize("pull", [0.002, 0.005])
def test_pull_gives_its_reference_sideband(ratio, pull):
    print(f"sawtooth of a {pull * 100:.1f} % pull at {ratio}/4")
    edges, reference = pulled_edges(ratio, pull)
    levels = measure.edge_spurs(edges, reference, ratio)
    assert levels[400_000_000] == pytest.approx(20 * math.log10(pull * ratio / 4), abs=0.5)
    assert levels[800_000_000] == pytest.approx(20 * math.log10(pull * ratio / 8), abs=0.5)
    assert max(levels, key=levels.get) == 400_000_000
    assert sorted(levels) == [m * 100_000_000 for m in range(1, (ratio + 1) // 2)]


def test_pull_twice_as_large_reads_six_db_higher():
    small = measure.edge_spurs(*pulled_edges(29, 0.002), 29)
    large = measure.edge_spurs(*pulled_edges(29, 0.004), 29)
    assert large[400_000_000] - small[400_000_000] == pytest.approx(20 * math.log10(2), abs=0.1)


def skewed_edges(ratio, skew, cycles=64, start=1e-9):
    """Edges at ratio/4 with those in every other reference cycle late by skew."""
    period = REF_PERIOD * 4 / ratio
    edges = start + 0.37 * period + np.arange(ratio * (cycles + 2) // 4) * period
    reference = start + REF_PERIOD * np.arange(cycles + 1)
    late = np.floor((edges - start) / REF_PERIOD) % 2 == 1
    return edges + np.where(late, skew, 0.0), reference


@pytest.mark.parametrize("skew", [1e-12, -2e-12])
def test_skew_of_every_other_cycle_gives_the_200_mhz_sideband(skew):
    print(f"every other reference cycle {skew * 1e12:+.0f} ps late at 29/4")
    edges, reference = skewed_edges(29, skew)
    levels = measure.edge_spurs(edges, reference, 29)
    period = REF_PERIOD * 4 / 29
    assert levels[200_000_000] == pytest.approx(20 * math.log10(2 * abs(skew) / period), abs=0.2)
    assert levels[600_000_000] == pytest.approx(levels[200_000_000] - 20 * math.log10(3),
                                                abs=0.2)
    assert max(levels[100_000_000], levels[400_000_000]) < levels[200_000_000] - 20


def clock_sideband(edges, reference, ratio, offset):
    """Sidebands either side of a square clock rising at the edges and falling midway, in dBc
    from the clock's own Fourier transform over the window."""
    inside = edges[(edges >= reference[0]) & (edges < reference[-1])]
    falls = (inside + edges[np.searchsorted(edges, inside, side="right")]) / 2
    carrier = ratio / 4 / REF_PERIOD

    def term(frequency):
        return abs(np.sum(np.exp(-2j * np.pi * frequency * inside)
                          - np.exp(-2j * np.pi * frequency * falls))) / frequency

    return [20 * math.log10(term(carrier + side * offset) / term(carrier)) for side in (1, -1)]


def test_skew_sideband_matches_the_clock_spectrum_on_both_sides():
    print("200 MHz sideband against the Fourier transform of the clock itself")
    edges, reference = skewed_edges(29, 1.5e-12)
    level = measure.edge_spurs(edges, reference, 29)[200_000_000]
    assert clock_sideband(edges, reference, 29, 200e6) == pytest.approx([level, level], abs=0.2)


def test_late_edges_read_as_negative_phase():
    print("phase sign of a late edge")
    edges, reference = skewed_edges(29, 2e-12)
    phase = measure.edge_phase(edges, reference, 29)
    period = REF_PERIOD * 4 / 29
    inside = edges[(edges >= reference[0]) & (edges < reference[-1])]
    late = np.floor((inside - reference[0]) / REF_PERIOD) % 2 == 1
    assert np.max(phase[late]) < np.min(phase[~late])
    assert np.ptp(phase) == pytest.approx(2 * math.pi * 2e-12 / period, rel=1e-6)


def test_drift_leaves_the_sidebands():
    print("pull with a frequency drift of 20 ppm under it")
    edges, reference = pulled_edges(29, 0.005)
    steady = measure.edge_spurs(edges, reference, 29)
    drifting = measure.edge_spurs(edges * (1 + 20e-6) - 1e-9 * 20e-6, reference, 29)
    for offset, level in steady.items():
        assert drifting[offset] == pytest.approx(level, abs=0.05)


def test_record_shorter_than_two_patterns_fails():
    print("one pattern of four reference cycles, then two")
    edges, reference = pulled_edges(29, 0.005, cycles=8)
    assert len(measure.edge_spurs(edges, reference, 29)) == 14
    with pytest.raises(ValueError):
        measure.edge_spurs(edges, reference[:5], 29)
    with pytest.raises(ValueError):
        measure.edge_spurs(edges, reference[:8], 29)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "missing", "extra", "ratio", "half",
                                    "reference", "slip", "empty", "fraction"])
def test_garbled_edges_fail(garble):
    print(f"garbled edge record: {garble}")
    edges, reference = pulled_edges(29, 0.005, cycles=16)
    ratio, pattern = 29, 4
    if garble == "nan":
        edges[40] = math.nan
    elif garble == "unsorted":
        edges[[40, 41]] = edges[[41, 40]]
    elif garble == "missing":
        edges = np.delete(edges, 40)
    elif garble == "extra":
        edges = np.sort(np.append(edges, edges[40] + 1e-12))
    elif garble == "ratio":
        ratio = 31
    elif garble == "half":
        reference = reference[:-2]
    elif garble == "reference":
        reference = np.delete(reference, 5)
    elif garble == "slip":
        edges[100:] += REF_PERIOD * 4 / 29
        edges = edges[:-1]
    elif garble == "empty":
        edges = []
    elif garble == "fraction":
        ratio = 29.5
    with pytest.raises(ValueError):
        measure.edge_spurs(edges, reference, ratio, pattern)
