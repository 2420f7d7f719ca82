"""Loop step-response measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

PERIOD = 345e-12
PATTERN = np.array([-10e-12, -96e-12, -182e-12, -268e-12])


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
