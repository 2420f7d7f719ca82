"""Preset codes against the run's wire load"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import simulator  # noqa: E402

PRESETS = {"tt_0p70v_25c": (14, 295, "codes bench at tt_0p70v_25c")}


class FakeSim:
    corner = {"corner": "tt_0p70v_25c"}


@pytest.fixture
def searches(monkeypatch):
    calls = []

    def search(sim, target):
        calls.append(target)
        return 11, 600, target * 0.9999

    monkeypatch.setattr(simulator, "search_codes", search)
    return calls


def test_own_wire_load_keeps_the_table(monkeypatch, searches):
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    assert simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 48) == (14, 295)
    assert searches == []


def test_doubled_wire_load_searches_again(monkeypatch, searches):
    monkeypatch.setenv("SIGNOFF_CWIRE", "3e-16")
    assert simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 48) == (11, 600)
    assert searches == [2.9e9]
    assert PRESETS["tt_0p70v_25c"][:2] == (14, 295)


def test_missing_or_garbled_wire_load_fails(monkeypatch, searches):
    monkeypatch.delenv("SIGNOFF_CWIRE", raising=False)
    with pytest.raises(simulator.BenchError):
        simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 48)
    monkeypatch.setenv("SIGNOFF_CWIRE", "wide")
    with pytest.raises(ValueError):
        simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 48)
    monkeypatch.setenv("SIGNOFF_CWIRE", "0")
    with pytest.raises(simulator.BenchError):
        simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 48)
    assert searches == []


def test_searched_code_near_an_end_fails(monkeypatch, searches):
    monkeypatch.setenv("SIGNOFF_CWIRE", "3e-16")
    with pytest.raises(simulator.BenchError):
        simulator.preset_codes(FakeSim(), PRESETS, 2.9e9, 500)


def test_unknown_corner_fails(monkeypatch, searches):
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    sim = FakeSim()
    sim.corner = {"corner": "sf_0p70v_25c"}
    with pytest.raises(simulator.BenchError):
        simulator.preset_codes(sim, PRESETS, 2.9e9, 48)
