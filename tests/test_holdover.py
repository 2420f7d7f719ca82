"""Holdover error measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import holdover  # noqa: E402

TARGET = holdover.TARGET
BEGIN = 1e-6


def edges(*segments):
    """Output edges from BEGIN on, each segment (relative error, periods) at its own rate."""
    periods = np.concatenate([np.full(count, 1 / (TARGET * (1 + error)))
                              for error, count in segments])
    return BEGIN + np.concatenate([[0.0], np.cumsum(periods)])


def span(times):
    return BEGIN, times[-1]


def test_known_error_and_sign():
    print("ring 1 % fast, then 0.5 % slow")
    times = edges((0.01, 200), (-0.005, 200))
    starts, errors = holdover.window_errors(times, TARGET, *span(times))
    assert errors[0] == pytest.approx(0.01, abs=1e-9)
    assert errors[-1] == pytest.approx(-0.005, abs=1e-9)
    assert starts.size == errors.size == times.size - holdover.WINDOW_EDGES
    assert holdover.worst(errors) == pytest.approx(0.01, abs=1e-9)


def test_twice_the_target_reads_one_hundred_percent():
    print("ring at twice the target")
    times = BEGIN + np.arange(100) / (2 * TARGET)
    _, errors = holdover.window_errors(times, TARGET, *span(times))
    assert np.allclose(errors, 1.0, atol=1e-9)


def test_short_excursion_is_caught_at_full_size():
    print("one window's worth of periods 2.5 % fast inside a ring 1 % slow")
    times = edges((-0.01, 300), (0.025, holdover.WINDOW_EDGES), (-0.01, 300))
    _, errors = holdover.window_errors(times, TARGET, *span(times))
    assert holdover.worst(errors) == pytest.approx(0.025, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.004, -0.012), (-0.012, 0.004)])
def test_worst_of_two_picks_the_larger_in_either_order(first, second):
    print(f"errors {first:+.3f} and {second:+.3f}")
    assert holdover.worst([first, second]) == pytest.approx(-0.012)
    times = edges((first, 200), (second, 200))
    _, errors = holdover.window_errors(times, TARGET, *span(times))
    assert holdover.worst(errors) == pytest.approx(-0.012, abs=1e-9)


def test_span_limits_the_windows():
    print("a 3 % excursion outside the span is left out")
    times = edges((0.03, 100), (0.002, 400))
    begin = times[100]
    _, errors = holdover.window_errors(times, TARGET, begin, times[-1])
    assert holdover.worst(errors) == pytest.approx(0.002, abs=1e-9)


def test_stopped_or_short_output_fails():
    print("a missing stretch, a late start, an early end and too few edges")
    times = edges((0.0, 400))
    with pytest.raises(ValueError):
        holdover.window_errors(np.delete(times, np.arange(200, 205)), TARGET, *span(times))
    with pytest.raises(ValueError):
        holdover.window_errors(times, TARGET, BEGIN - 10 / TARGET, times[-1])
    with pytest.raises(ValueError):
        holdover.window_errors(times, TARGET, BEGIN, times[-1] + 10 / TARGET)
    with pytest.raises(ValueError):
        holdover.window_errors(times[:holdover.WINDOW_EDGES], TARGET, *span(times))


def test_garbled_input_fails():
    print("NaN, unordered or empty edges, an empty span, bad targets and errors")
    times = edges((0.0, 100))
    garbled = times.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        holdover.window_errors(garbled, TARGET, *span(times))
    with pytest.raises(ValueError):
        holdover.window_errors(times[::-1], TARGET, *span(times))
    with pytest.raises(ValueError):
        holdover.window_errors([], TARGET, *span(times))
    with pytest.raises(ValueError):
        holdover.window_errors(times, TARGET, times[-1], BEGIN)
    with pytest.raises(ValueError):
        holdover.window_errors(times, 0.0, *span(times))
    with pytest.raises(ValueError):
        holdover.window_errors(times, TARGET, *span(times), count=0)
    with pytest.raises(ValueError):
        holdover.worst([])
    with pytest.raises(ValueError):
        holdover.worst([0.01, np.nan])


def test_model_frequency_follows_the_fine_tuning():
    print("model ring 5 codes above its fitted point")
    table = {"f0": 2.9e9, "fine": 295, "fine_gain": 1.4e-4, "fine_curve": 1e-8}
    expected = 2.9e9 * (1 + 1.4e-4 * 5 + 1e-8 * 25)
    assert holdover.model_frequency(table, 300) == pytest.approx(expected, rel=1e-12)
    assert holdover.model_frequency(table, 295) == pytest.approx(2.9e9, rel=1e-12)


# A synthetic hold: the ring on target until the last reference edge, FAST until the held code
# takes over 25 ns later, then HELD_ERROR off for the rest of the run.
FAST = 0.02
HELD_ERROR = 0.006
LOCK_CODE = 334
PRESET = 295


def ring_edges(bounds, errors):
    """Edges of a ring that runs each stretch between bounds at its own error."""
    times, phase = [], 0.0
    for begin, end, error in zip(bounds[:-1], bounds[1:], errors):
        rate = TARGET * (1 + error)
        whole = np.arange(np.ceil(phase), phase + (end - begin) * rate)
        times.append(begin + (whole - phase) / rate)
        phase += (end - begin) * rate
    return np.concatenate(times)


def synthetic_waves(locked=True, leaves_ring=False, flagged=True, both_pairs=False):
    start, period = holdover.deck.START, holdover.REF_PERIOD
    last = start + (holdover.LOSS_CYCLE - 1) * period
    held_at = last + 25e-9
    stop = start + (holdover.LOSS_CYCLE + 4010) * period
    ring = ring_edges([start, last, held_at, stop], [0.0, FAST, HELD_ERROR])

    # sample every waveform on a 1 ns grid with each change 0.1 ns wide
    changes = {"sel0": 30e-9, "gate": 30e-9, "locked": 700e-9}
    time = np.arange(0.0, stop, 1e-9) + 0.37e-9
    levels = {name: (time > at).astype(float) for name, at in changes.items()}

    # route A and B in turn, changing half a period after each reference edge
    cycle = np.floor((time - start - period / 2) / period)
    levels["en0"] = ((time > 30e-9) & ((cycle % 2 == 0) | both_pairs)).astype(float)
    levels["en3"] = ((time > 30e-9) & ((cycle % 2 == 1) | both_pairs)).astype(float)
    if not locked:
        levels["locked"][:] = 0.0
    levels["gate"][time > held_at] = 0.0
    levels["ref_lost"] = ((time > held_at) & flagged).astype(float)
    if leaves_ring:
        levels["sel0"][time > last + 2e-6] = 0.0
    for name in ("sel1", "quarter_failed", "cal_failed"):
        levels[name] = np.zeros(time.size)
    fine = np.where(time > held_at, PRESET, np.where(time > 700e-9, LOCK_CODE, PRESET))
    data = {"time": time, "v(fine)": fine.astype(float)}
    data.update({f"v({name})": level for name, level in levels.items()})
    reference = start + period * np.arange(holdover.LOSS_CYCLE)
    return holdover.logic_cases.Waves(data, ring, reference)


TABLE = {"f0": TARGET * 0.999, "fine": PRESET, "fine_gain": 1.4e-4, "fine_curve": 0.0,
         "supply_gains": {+1: 0.6, -1: 0.7}}


def test_hold_needs_one_pair_a_pulse_before_the_loss():
    print("synthetic hold with both pairs on every pulse")
    with pytest.raises(holdover.BenchError, match="en0 and en3"):
        holdover.read_hold(synthetic_waves(both_pairs=True), TABLE, PRESET, +1)


@pytest.mark.parametrize("sign", [+1, -1])
def test_hold_error_is_split_at_the_held_code(sign):
    print(f"synthetic hold, {sign:+d} % step")
    result = holdover.read_hold(synthetic_waves(), TABLE, PRESET, sign)
    assert result["error"] == pytest.approx(FAST, abs=1e-9)
    assert result["unheld"] == pytest.approx(FAST, abs=1e-9)
    assert result["held"] == pytest.approx(HELD_ERROR, abs=1e-9)
    assert result["pull_codes"] == LOCK_CODE - PRESET
    assert result["supply"] == pytest.approx(TABLE["supply_gains"][sign] * sign * 0.01)
    assert result["residual"] == pytest.approx(-0.001)
    assert result["carried"] == pytest.approx(0.999 * (1 + 1.4e-4 * 39) - 1)
    assert result["held_after"] == pytest.approx(25e-9, abs=1e-9)


@pytest.mark.parametrize("fault", ["locked", "leaves_ring", "flagged"])
def test_hold_without_lock_flag_or_output_fails(fault):
    print(f"synthetic hold with the fault {fault}")
    settings = {"locked": True, "leaves_ring": False, "flagged": True}
    settings[fault] = not settings[fault]
    with pytest.raises(holdover.BenchError):
        holdover.read_hold(synthetic_waves(**settings), TABLE, PRESET, +1)
