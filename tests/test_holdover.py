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
