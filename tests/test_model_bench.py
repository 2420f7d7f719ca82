"""Fits made by the model bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import deck  # noqa: E402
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
    print("plain fit of A alone against the known curve")
    _, _, curve = model.fit_response(response_result(), [1] * 6)
    series_a, series_ab = curve["fit_a"], curve["fit_ab"]
    x = np.array([-40.0, 10.0, 33.0])
    expected = (-5.0 + 4.0 * np.sin(2 * math.pi * 2 * x / PERIOD_PS)) / PERIOD_PS
    assert fit.fourier_eval(series_a, (-2 * x / PERIOD_PS) % 1.0) == pytest.approx(expected,
                                                                                   abs=2e-4)
    assert curve["decision_ps"] == pytest.approx(24.0, abs=2.0)
    assert curve["bracket_ps"][0] < 24.0 < curve["bracket_ps"][1]
    assert curve["shift_low_ps"] == pytest.approx(-9.0, abs=0.1)
    assert curve["shift_high_ps"] == pytest.approx(-1.0, abs=0.1)

    # A and B together carry twice the mean shift of A alone
    assert series_ab["c0"] == pytest.approx(2 * series_a["c0"], rel=1e-6)


def test_fit_response_matches_the_model_at_the_decision_instant():
    print("series the model takes, through its rate form at the decision instant")
    result = response_result()
    matched_a, matched_ab, curve = model.fit_response(result, [1] * 6)
    width = 34e-12
    period = PERIOD_PS * 1e-12
    for matched, plain, order, betas in ((matched_a, curve["fit_a"], 2, curve["model_beta_a"]),
                                         (matched_ab, curve["fit_ab"], 4,
                                          curve["model_beta_ab"])):
        where = (-order * curve["decision_ps"] / PERIOD_PS) % 1.0
        shift = fit.rate_form_shift(matched, width, deck.PULSE_EDGE, period, [where],
                                    order=order)
        assert shift[0] == pytest.approx(float(fit.fourier_eval(plain, where)), abs=1e-5)
        measured = -order * float(fit.fourier_slope(plain, where))
        assert betas[1] == pytest.approx(measured, abs=2e-3)
        assert betas[0] == pytest.approx(fit.rate_form_beta(plain, width, deck.PULSE_EDGE,
                                                            period, where, order=order))

    # the measured beta stays the plain fit's
    where = (-2 * curve["decision_ps"] / PERIOD_PS) % 1.0
    assert curve["beta"] == pytest.approx(-2 * float(fit.fourier_slope(curve["fit_a"], where)))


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


def fitted_table():
    result = dict(table(), fine_curve=0.0, fine_points=[[405, 0.0], [469, 0.0], [533, 0.0]])
    result["curve"] = {"shift_low_ps": -12.0, "shift_high_ps": 3.0}
    return result


def test_lock_range_takes_the_measured_shifts():
    print("lock range of A alone from the lowest and highest shift")
    low, high = model.lock_range(fitted_table())
    assert low == pytest.approx(-3.0 / 2500)
    assert high == pytest.approx(12.0 / 2500)


def test_searched_codes_inside_the_characterised_span_use_the_model():
    print("searched codes inside the measured fine span")
    offset, source = model.searched_offset(None, fitted_table(), 12, 500)
    assert source == "model"
    assert offset == pytest.approx(1.3e-4 * 31, rel=1e-9)
    margins = model.search_margins(None, fitted_table(), [{"codes": (12, 469)},
                                                          {"codes": (12, 469)}])
    assert list(margins) == [(12, 469)]
    assert margins[(12, 469)] == pytest.approx(3.0 / 2500 * 100)


def test_cold_run_searches_from_reset():
    print("cold start: window shift, then start, and no preset")
    run = model.cold_run(0.5, "ctrl_model.so")
    written = [(address, data) for _, address, data in run["writes"]]
    assert written == [(0x4, 2), (0x0, 0x3)]
    assert run["name"] == "cold_50"
    assert run["logic"] == "ctrl" and run["library"] == "ctrl_model.so"
