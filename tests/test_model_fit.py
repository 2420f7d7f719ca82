"""Fits of the behavioural ring"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

PERIOD = 312.5e-12


def test_fourier_fit_recovers_known_series():
    x = np.arange(24) / 24
    y = 0.01 + 0.02 * np.cos(2 * math.pi * x) - 0.03 * np.sin(4 * math.pi * x)
    series = fit.fourier_fit(x, y)
    assert series["c0"] == pytest.approx(0.01, abs=1e-12)
    assert series["cos"][0] == pytest.approx(0.02, abs=1e-12)
    assert series["sin"][1] == pytest.approx(-0.03, abs=1e-12)
    assert np.allclose(fit.fourier_eval(series, x), y, atol=1e-12)


def test_fourier_fit_keeps_the_sign_of_a_shift():
    x = np.arange(12) / 12
    series = fit.fourier_fit(x, -0.004 + 0 * x)
    assert fit.fourier_eval(series, np.array([0.3]))[0] == pytest.approx(-0.004)


def test_fourier_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.5], [0.0, 0.1])
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.25, 0.5, 0.75], [0.0, math.nan, 0.1, 0.2])
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.25, 1.0, 0.75], [0.0, 0.1, 0.0, 0.2])
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.25, 0.5], [0.0, 0.1])


def test_band_period_line():
    slope, intercept = fit.band_period([(0, 6.0e9), (32, 2.0e9)])
    assert slope == pytest.approx((1 / 2.0e9 - 1 / 6.0e9) / 32)
    assert intercept == pytest.approx(1 / 6.0e9)
    band = (1 / 3.0e9 - intercept) / slope
    assert band == pytest.approx(16.0)
    with pytest.raises(ValueError):
        fit.band_period([(0, 6.0e9)])
    with pytest.raises(ValueError):
        fit.band_period([(4, 6.0e9), (4, 5.0e9)])
    with pytest.raises(ValueError):
        fit.band_period([(0, 6.0e9), (32, -2.0e9)])


def test_fine_curve_gain_and_curvature():
    codes = np.array([256, 469, 512, 768])
    frequencies = 3.2e9 * (1 + 1.3e-4 * (codes - 469) - 2e-8 * (codes - 469)**2)
    f0, gain, curve = fit.fine_curve(list(zip(codes, frequencies)), 469)
    assert f0 == pytest.approx(3.2e9)
    assert gain == pytest.approx(1.3e-4, rel=1e-6)
    assert curve == pytest.approx(-2e-8, rel=1e-6)


def test_fine_curve_from_two_points_is_linear():
    f0, gain, curve = fit.fine_curve([(400, 3.1e9), (500, 3.2e9)], 500)
    assert f0 == pytest.approx(3.2e9)
    assert gain == pytest.approx(0.1e9 / 100 / 3.2e9)
    assert curve == 0.0
    with pytest.raises(ValueError):
        fit.fine_curve([(400, 3.1e9)], 400)
    with pytest.raises(ValueError):
        fit.fine_curve([(400, 3.1e9), (400, 3.2e9)], 400)


def test_secant_code():
    assert fit.secant_code([(512, 3.2177e9), (256, 3.1086e9)], 3.2e9, 1023) == 470
    assert fit.secant_code([(0, 3.0e9), (100, 3.1e9)], 9.0e9, 1023) == 1023
    with pytest.raises(ValueError):
        fit.secant_code([(0, 3.0e9), (100, 3.0e9)], 3.2e9, 1023)


def synthetic_strobes(delay, polarity, count=40, seed=5):
    """Lags and decisions of six samplers whose pairs cross 30 degrees apart."""
    generator = np.random.default_rng(seed)
    strobe_phase = generator.random(count)
    lags, decisions = [], []
    for k in range(6):
        lag = ((strobe_phase - k / 12) % 1.0) * PERIOD
        positive = (((lag + delay) / PERIOD) % 1.0) < 0.5
        if polarity[k] < 0:
            positive = ~positive
        lags.append(lag)
        decisions.append(positive.astype(float))
    return lags, decisions


def test_decision_fit_finds_delay_and_polarity():
    polarity = [1, 1, -1, 1, 1, 1]
    lags, decisions = synthetic_strobes(12e-12, polarity)
    result = fit.decision_fit(lags, decisions, PERIOD)
    assert result["polarity"] == polarity
    assert sum(result["errors"]) == 0
    assert abs(result["delay"] - 12e-12) <= result["resolution"] / 2 + 0.25e-12
    assert result["resolution"] < 10e-12


def test_decision_fit_sees_a_later_instant():
    early = fit.decision_fit(*synthetic_strobes(5e-12, [1] * 6), PERIOD)
    late = fit.decision_fit(*synthetic_strobes(25e-12, [1] * 6), PERIOD)
    assert late["delay"] - early["delay"] == pytest.approx(20e-12, abs=6e-12)


def test_decision_fit_rejects_bad_input():
    lags, decisions = synthetic_strobes(12e-12, [1] * 6)
    with pytest.raises(ValueError):
        fit.decision_fit(lags, decisions[:5], PERIOD)
    with pytest.raises(ValueError):
        fit.decision_fit(lags, [decisions[0][:-1]] + decisions[1:], PERIOD)
    garbled = [d.copy() for d in decisions]
    garbled[0][0] = 0.5
    with pytest.raises(ValueError):
        fit.decision_fit(lags, garbled, PERIOD)
    with pytest.raises(ValueError):
        fit.decision_fit(lags, decisions, 0.0)


def test_fourier_slope_is_the_derivative():
    x = np.arange(24) / 24
    series = fit.fourier_fit(x, 0.02 * np.cos(2 * math.pi * x) + 0.01 * np.sin(6 * math.pi * x))
    where = np.array([0.1, 0.7])
    expected = -0.02 * 2 * math.pi * np.sin(2 * math.pi * where) \
        + 0.01 * 6 * math.pi * np.cos(6 * math.pi * where)
    assert fit.fourier_slope(series, where) == pytest.approx(expected, rel=1e-9)


# Fast-corner pulses of A alone that bunched into three groups (crossing after the pulse
# centre and shift, ps), with the period and mean pulse width of that run
BUNCHED = np.array([[-67.06, -8.386], [-49.93, -8.502], [-48.95, -8.558], [-46.73, -8.674],
                    [-28.11, -10.606], [31.67, 1.267], [31.73, 1.232], [38.25, -3.720],
                    [41.19, -5.478], [41.79, -5.752], [75.13, -8.360], [77.00, -8.362]])
BUNCHED_PERIOD_PS = 312.343
BUNCHED_WIDTH = 29.57e-12


def test_fourier_fit_does_not_swing_through_a_gap():
    x = (-2 * BUNCHED[:, 0] / BUNCHED_PERIOD_PS) % 1.0
    series = fit.fourier_fit(x, BUNCHED[:, 1] / BUNCHED_PERIOD_PS)
    fitted = fit.fourier_eval(series, np.arange(400) / 400) * BUNCHED_PERIOD_PS
    assert fitted.min() > BUNCHED[:, 1].min() - 3.0
    assert fitted.max() < BUNCHED[:, 1].max() + 3.0
    assert fit.check_rate(series, BUNCHED_WIDTH, BUNCHED_PERIOD_PS * 1e-12, "bunched") > 0.5
    assert math.isfinite(series["loo_error"])


def test_fourier_fit_needs_four_points():
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.3, 0.6], [0.0, 0.1, 0.2])
    with pytest.raises(ValueError):
        fit.fourier_fit([0.0, 0.25, 0.5, 0.75], [0.0, 0.1, 0.0, 0.1], harmonics=0)


def test_rate_check_refuses_a_backward_ring():
    flat = {"c0": -10.0 / 312.5, "cos": np.zeros(fit.HARMONICS), "sin": np.zeros(fit.HARMONICS)}
    assert fit.slowest_rate(flat, 34e-12, PERIOD) == pytest.approx(1 - 10 / 34)
    assert fit.check_rate(flat, 34e-12, PERIOD, "flat") == pytest.approx(1 - 10 / 34)
    swinging = dict(flat, cos=np.array([0.0, 0.0, 0.09, 0, 0, 0, 0, 0]))
    assert fit.slowest_rate(swinging, 34e-12, PERIOD) < 0
    with pytest.raises(ValueError, match="swinging"):
        fit.check_rate(swinging, 34e-12, PERIOD, "swinging")
    with pytest.raises(ValueError):
        fit.slowest_rate(flat, 0.0, PERIOD)
