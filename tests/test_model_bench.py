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
    series_a, series_ab, curve = model.fit_response(response_result(), [1] * 6)
    x = np.array([-40.0, 10.0, 33.0])
    expected = (-5.0 + 4.0 * np.sin(2 * math.pi * 2 * x / PERIOD_PS)) / PERIOD_PS
    assert fit.fourier_eval(series_a, (-2 * x / PERIOD_PS) % 1.0) == pytest.approx(expected,
                                                                                   abs=2e-4)
    assert curve["decision_ps"] == pytest.approx(24.0, abs=2.0)
    assert curve["bracket_ps"][0] < 24.0 < curve["bracket_ps"][1]

    # A and B together carry twice the mean shift of A alone
    assert series_ab["c0"] == pytest.approx(2 * series_a["c0"], rel=1e-6)


def test_fit_response_reads_a_swapped_sampler_by_its_polarity():
    _, _, curve = model.fit_response(response_result(polarity_flip=True), [-1] + [1] * 5)
    assert curve["bracket_ps"][0] < 24.0 < curve["bracket_ps"][1]


def test_fit_response_rejects_a_short_curve():
    result = response_result()
    for key in ("crossing_ps", "shift_ps", "crossed"):
        result[key] = result[key][:2]
    with pytest.raises(ValueError):
        model.fit_response(result, [1] * 6)


def test_fit_response_refuses_a_ring_that_runs_backwards():
    result = response_result()
    result["shift_ps"] = result["shift_ps"] - 40.0
    with pytest.raises(ValueError, match="slows the ring"):
        model.fit_response(result, [1] * 6)


def pulse_reads(reversed_sampler=None):
    """Lags and answers of six samplers at 12 strobes spread over the ring cycle."""
    period = PERIOD_PS * 1e-12
    lags = np.array([[((0.37 * n + k / 12) % 1.0) * period for k in range(6)] for n in range(12)])
    answers = ((lags + 8e-12) % period) < period / 2
    if reversed_sampler is not None:
        answers[:, reversed_sampler] = ~answers[:, reversed_sampler]
    return {"period": period, "sampler_lags": lags, "sampler_reads": answers,
            "pair_slopes": np.full((2, 6), 2 * math.pi / period * 0.7),
            "pair_levels": np.full((2, 6), 0.18), "ref_strobe_ps": np.full(12, 42.0)}


def test_sampler_reading_from_the_pulse_runs():
    result = model.sampler_reading(pulse_reads())
    assert result["polarity"] == [1] * 6
    assert result["errors"] == [0] * 6
    assert result["swing"] == pytest.approx(0.7)
    assert result["vcm"] == pytest.approx(0.18)
    assert result["strobe_delay"] == pytest.approx(42e-12)


def test_sampler_reading_finds_the_swapped_pair():
    assert model.sampler_reading(pulse_reads(reversed_sampler=0))["polarity"] == [-1] + [1] * 5
