# Mux bench measurement and schedule

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import mux  # noqa: E402

PERIOD_29 = 4 / (29 * 400e6)
PERIOD_28 = 4 / (28 * 400e6)


def clock(edges, stop, vdd=0.7, ramp=2e-12):
    """A waveform toggling at the given edge times, starting low."""
    points = [(0.0, 0.0)]
    high = False
    for edge in edges:
        points.append((edge - ramp, vdd if high else 0.0))
        high = not high
        points.append((edge + ramp, vdd if high else 0.0))
    points.append((stop, vdd if high else 0.0))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def square(first, count, period, duty=0.5):
    edges = []
    for k in range(count):
        edges += [first + k * period, first + k * period + duty * period]
    return edges


def test_square_wave_pulses_are_half_a_period():
    print("checking a 29/4 square wave")
    t, v = clock(square(100e-12, 6, PERIOD_29), 3e-9)
    starts, widths, high = mux.pulses(t, v, 0.35)
    assert starts.size == 11
    assert np.allclose(widths, PERIOD_29 / 2, rtol=1e-6)
    assert high[0] and not high[1]
    share, _, count = mux.min_pulse(t, v, 0.35, [(0.0, 29)])
    assert share == pytest.approx(50.0, abs=1e-3)
    assert count == 11


def test_unequal_duty_takes_the_short_side():
    print("checking a 30 % duty clock reads 30 %, on the high side")
    t, v = clock(square(100e-12, 6, PERIOD_29, duty=0.3), 3e-9)
    share, start, _ = mux.min_pulse(t, v, 0.35, [(0.0, 29)])
    assert share == pytest.approx(30.0, abs=1e-3)
    starts, _, high = mux.pulses(t, v, 0.35)
    assert high[list(starts).index(start)]


@pytest.mark.parametrize("where", ["first", "last"])
def test_runt_found_in_either_order(where):
    print(f"checking a runt placed {where}")
    normal = square(100e-12, 4, PERIOD_29)
    runt_at = 100e-12 + (0 if where == "first" else 4) * PERIOD_29
    runt = [runt_at, runt_at + 0.2 * PERIOD_29]
    if where == "first":
        edges = runt + [e + PERIOD_29 for e in normal]
    else:
        edges = normal + runt
    t, v = clock(edges, 4e-9)
    share, start, _ = mux.min_pulse(t, v, 0.35, [(0.0, 29)])
    assert share == pytest.approx(20.0, abs=1e-3)
    assert start == pytest.approx(runt_at, abs=1e-15)


def test_runt_low_pulse_found():
    print("checking a short low pulse")
    edges = [100e-12, 100e-12 + PERIOD_29 / 2, 100e-12 + 0.6 * PERIOD_29, 100e-12 + PERIOD_29]
    t, v = clock(edges, 1e-9)
    starts, widths, high = mux.pulses(t, v, 0.35)
    share, start, _ = mux.min_pulse(t, v, 0.35, [(0.0, 29)])
    assert share == pytest.approx(10.0, abs=1e-3)
    assert not high[list(starts).index(start)]


def test_runt_case_file():
    print("checking the recorded runt case")
    data = measure.read_wrdata(str(ROOT / "tests/cases/mux_runt.txt"), ["v(clk_out)"])
    share, start, count = mux.min_pulse(data["time"], data["v(clk_out)"], 0.35, [(0.0, 29)])
    assert share == pytest.approx(60e-12 / PERIOD_29 * 100, abs=0.01)
    assert count == 9


def test_share_follows_the_ratio_in_use():
    print("checking the period of the ratio in use")
    width = PERIOD_29 / 2
    shares = mux.pulse_shares([1e-9, 3e-9], [width, width], [(0.0, 29), (2e-9, 28)])
    assert shares[0] == pytest.approx(50.0)
    assert shares[1] == pytest.approx(width / PERIOD_28 * 100)
    assert shares[1] < shares[0]


def test_window_minimum_reads_only_its_window():
    starts = np.array([1e-9, 2e-9, 3e-9])
    widths = np.array([0.1e-9, 0.1e-9, 0.1e-9])
    shares = np.array([45.0, 30.0, 60.0])
    assert mux.window_minimum(starts, widths, shares, 2.5e-9, 4e-9)[0] == 60.0
    assert mux.window_minimum(starts, widths, shares, 0.0, 4e-9)[0] == 30.0
    assert mux.window_minimum(starts, widths, shares, 0.95e-9, 1.5e-9)[0] == 45.0
    with pytest.raises(ValueError):
        mux.window_minimum(starts, widths, shares, 5e-9, 6e-9)


def test_missing_or_flat_waveform_fails():
    print("checking that a flat or missing output fails")
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        mux.min_pulse(t, np.zeros_like(t), 0.35, [(0.0, 29)])
    with pytest.raises(ValueError):
        mux.min_pulse(t, np.zeros(10), 0.35, [(0.0, 29)])
    with pytest.raises(ValueError):
        mux.min_pulse([], [], 0.35, [(0.0, 29)])
    with pytest.raises(ValueError):
        measure.read_wrdata(str(ROOT / "tests/cases/no_such_run.txt"), ["v(clk_out)"])


def test_pulse_before_any_ratio_fails():
    with pytest.raises(ValueError):
        mux.pulse_shares([1e-9], [0.1e-9], [(2e-9, 29)])
    with pytest.raises(ValueError):
        mux.pulse_shares([1e-9], [0.1e-9], [])


def test_ci_chain_schedule():
    print("checking the CI chain's edges, writes and events")
    codes = {29: (14, 295), 28: (15, 600)}
    chain = mux.chain_plan("chain", 1e-9, mux.FORMS["ci"], codes, 0.35)
    names = [event["name"] for event in chain.events]
    assert names == ["release", "supply_step", "short_gap_0.35", "stop", "switch", "loss",
                     "return_0.35"]
    slots = sorted(chain.edges)
    gaps = [b - a - 1 for a, b in zip(slots[:-1], slots[1:]) if b - a > 1]
    assert gaps == [mux.SHORT_GAP, mux.LOSS_GAP]

    # every write on a present edge, the presets with their own codes
    writes = {slot: (address, data) for slot, address, data in chain.writes}
    assert set(writes) <= set(chain.edges)
    presets = [data for address, data in writes.values() if address == mux.PRESET]
    assert presets == [(14 << 10) | 295, (15 << 10) | 600]
    controls = [(slot, data) for slot, (address, data) in writes.items()
                if address == mux.CONTROL]
    assert [data for _, data in controls] == [mux.PRESET_NOW, mux.START, mux.PRESET_NOW]
    assert controls[2][0] - controls[1][0] == 2

    # the short gap comes back moved by the phase at 29/4
    short = chain.events[2]
    assert short["back"] - short["begin"] == pytest.approx(
        (mux.SHORT_GAP + 1) * mux.REF_PERIOD + 0.35 * PERIOD_29, abs=1e-15)

    # the ratio in use changes at the second preset, and the return moves by its phase
    assert [ratio for _, ratio in chain.segments] == [29, 28]
    back = chain.events[-1]["begin"]
    last = max(s for s in slots if chain.edges[s] < back)
    assert back - chain.edges[last] == pytest.approx(
        (mux.LOSS_GAP + 1) * mux.REF_PERIOD + 0.35 * PERIOD_28, abs=1e-15)


def test_start_phase_against_the_decision_instant():
    print("checking the ring phase read at the first gated strobe")
    frequency = 29 / 4 * 400e6
    t = np.arange(0, 6e-9, 1e-12)
    phase = 2 * np.pi * frequency * (t - 0.1e-9)
    strobe_at = 0.1e-9 + 8.25 / frequency
    data = {"time": t, "v(xtop.xring.p0)": 0.35 + 0.3 * np.sin(phase),
            "v(xtop.xring.p6)": 0.35 - 0.3 * np.sin(phase),
            "v(xtop.strobe)": np.where((t > strobe_at) & (t < strobe_at + 50e-12), 0.7, 0.0)}
    run = mux.Run(data, 0.7)
    offset = mux.start_phase(run, 2.9e-9)
    expected = 90.0 + 360.0 * mux.DECISION_DELAY * frequency
    assert offset == pytest.approx(expected, abs=0.5)
    with pytest.raises(mux.BenchError):
        mux.start_phase(run, 5.5e-9)


def test_long_form_labels_repeat_across_chains():
    codes = {29: (14, 295), 28: (15, 600)}
    chains = mux.plans(mux.FORMS["long"], 1e-9, codes, "tt_0p70v_25c")
    assert len(chains) == 3
    labels = [[event["label"] for event in chain.events] for chain in chains]
    assert all(row == labels[0] for row in labels)
    assert labels[0] == ["release", "supply_step", "short_gap", "stop", "switch", "loss",
                         "return"]
    phases = [chain.events[-1]["phase"] for chain in chains]
    assert phases == pytest.approx([0.0, 1 / 3, 2 / 3])
