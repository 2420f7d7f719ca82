"""Fits made by the model bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import fit  # noqa: E402

PERIOD_PS = 312.5


def table():
    return {"f0": 3.2e9, "band": 12, "fine": 469, "band_period": 0.05, "fine_gain": 1.3e-4}


def test_model_codes_inverts_the_tuning():
    band, code = model.model_codes(table(), 3.2e9 * 1.01)
    scale = (1 + 1.3e-4 * (code - 469)) / (1 + 0.05 * (band - 12))
    assert scale == pytest.approx(1.01, abs=1.3e-4)
    assert abs(code - 512) < 400


def test_model_codes_moves_the_band_for_a_slower_target():
    band, _ = model.model_codes(table(), 2.9e9)
    assert band > 12
    with pytest.raises(model.BenchError):
        model.model_codes(table(), 40e9)


def response_result(polarity_flip=False):
    """Phase response of A alone with a known curve, sampled as the pulse runs report it."""
    crossing = np.linspace(-75, 75, 24, endpoint=False) + 1.3
    shift = -5.0 + 4.0 * np.sin(2 * math.pi * 2 * crossing / PERIOD_PS)
    crossed = crossing - shift < 24.0
    if polarity_flip:
        crossed = ~crossed
    return {"period": PERIOD_PS * 1e-12, "crossing_ps": crossing, "shift_ps": shift,
            "crossed": crossed, "span_ps": PERIOD_PS / 2, "strobe_ps": np.full(24, 13.0),
            "width_ps": np.full(24, 34.0)}


def test_fit_response_keeps_the_curve_and_its_sign():
    sampler = {"delay": 11e-12, "resolution": 4e-12, "polarity": [1] * 6}
    series_a, series_ab, curve = model.fit_response(response_result(), sampler)
    x = np.array([-40.0, 10.0, 33.0])
    expected = (-5.0 + 4.0 * np.sin(2 * math.pi * 2 * x / PERIOD_PS)) / PERIOD_PS
    assert fit.fourier_eval(series_a, (-2 * x / PERIOD_PS) % 1.0) == pytest.approx(expected,
                                                                                   abs=2e-4)
    assert curve["decision_ps"] == pytest.approx(24.0, abs=2.0)
    assert curve["bracket_ps"][0] < 24.0 < curve["bracket_ps"][1]

    # A and B together carry twice the mean shift of A alone
    assert series_ab["c0"] == pytest.approx(2 * series_a["c0"], rel=1e-6)


def test_fit_response_prefers_the_pulse_runs_when_they_disagree():
    sampler = {"delay": -20e-12, "resolution": 4e-12, "polarity": [1] * 6}
    _, _, curve = model.fit_response(response_result(), sampler)
    low, high = curve["bracket_ps"]
    assert low < 24.0 < high
    assert curve["decision_ps"] == pytest.approx((low + high) / 2)


def test_fit_response_reads_a_swapped_sampler_by_its_polarity():
    sampler = {"delay": 11e-12, "resolution": 4e-12, "polarity": [-1] + [1] * 5}
    _, _, curve = model.fit_response(response_result(polarity_flip=True), sampler)
    assert curve["bracket_ps"][0] < 24.0 < curve["bracket_ps"][1]


def test_fit_response_rejects_a_short_curve():
    result = response_result()
    for key in ("crossing_ps", "shift_ps", "crossed"):
        result[key] = result[key][:2]
    with pytest.raises(ValueError):
        model.fit_response(result, {"delay": 11e-12, "resolution": 4e-12, "polarity": [1] * 6})
