"""Loop routing check tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from simulator import BenchError  # noqa: E402

# Two settled patterns at 29/4, each crossing one past the last
ROUTES = ["B", "A", "B", "A", "B", "A", "B", "A"]
PREDICTED = [1, 2, 3, 0, 1, 2, 3, 0]


def test_one_pair_a_pulse_as_predicted_passes():
    loop.check_routing(ROUTES, PREDICTED)


@pytest.mark.parametrize("route", ["both", "none"])
def test_a_pulse_on_both_pairs_or_none_fails(route):
    routes = list(ROUTES)
    routes[5] = route
    with pytest.raises(BenchError, match=f"pulse 5 went to {route} for predicted crossing 2"):
        loop.check_routing(routes, PREDICTED)


def test_two_pulses_in_a_row_on_one_pair_fail():
    # crossings that name the repeated pair, so only the turn can catch it
    routes = ["B", "A", "A", "B", "A", "B", "A", "B"]
    predicted = [1, 2, 0, 1, 2, 3, 0, 1]
    with pytest.raises(BenchError, match="pulse 2 went to A for predicted crossing 0"):
        loop.check_routing(routes, predicted)


def test_pairs_against_the_predicted_crossings_fail():
    routes = ["A", "B", "A", "B", "A", "B", "A", "B"]
    with pytest.raises(BenchError, match="pulse 0 went to A for predicted crossing 1"):
        loop.check_routing(routes, PREDICTED)


@pytest.mark.parametrize("count", [0, 1, 4, 7])
def test_a_short_record_fails(count):
    with pytest.raises(BenchError, match="8 of each needed"):
        loop.check_routing(ROUTES[:count], PREDICTED[:count])


def test_crossings_of_another_length_fail():
    with pytest.raises(BenchError, match="8 routed pulses and 7 predicted crossings"):
        loop.check_routing(ROUTES, PREDICTED[:7])
