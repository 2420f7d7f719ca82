"""Behavioural ring and loop deck"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

F0 = 3.2e9
TOOLS = shutil.which("openvaf") and shutil.which("ngspice")


def ring_run(folder, extra, stop=6e-9, pulse_at=None, area=deck.PULSE_WIDTH, node="inj_a",
             supply="0.7"):
    """Free-running ring with one optional pulse on inj_a (or node); returns the ring's edge
    times."""
    pulse = "0"
    if pulse_at is not None:
        top = deck.PULSE_WIDTH - deck.PULSE_EDGE
        pulse = (f"PWL(0 0 {pulse_at:.6e} 0 {pulse_at + deck.PULSE_EDGE:.6e} 1 "
                 f"{pulse_at + deck.PULSE_EDGE + top:.6e} 1 "
                 f"{pulse_at + 2 * deck.PULSE_EDGE + top:.6e} 0)")
    lines = [
        "* ring test", f".options reltol={deck.RELTOL} method=trap",
        *[f"V{name} {name} 0 {pulse if name == node else 0}"
          for name in ("inj_a", "inj_b", "inj_ab")],
        "Vband band 0 12", "Vfine fine 0 469", f"Vsupply supply 0 {supply}", "Vdrift drift 0 0",
        "Nring inj_a inj_b inj_ab band fine supply drift ph p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 clk "
        "div_clk ring",
        f".model ring ring_ilo f0={F0} band0=12 fine0=469 pulse_area={area} {extra}",
        f".tran 1p {stop:.6e} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
        "run", "wrdata ring.txt v(ph) v(p0) v(p6) v(div_clk)", "quit", ".endc", ".end", ""]
    (folder / "ring.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    data = measure.read_wrdata(str(folder / "ring.txt"), ["v(ph)", "v(p0)", "v(p6)",
                                                          "v(div_clk)"])
    return data


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not TOOLS:
        pytest.fail("openvaf and ngspice are needed for the ring tests")
    path = tmp_path_factory.mktemp("ring")
    print("compiling model/ring_ilo.va", flush=True)
    deck.compile_ring(path)
    return path


def test_free_ring_runs_at_f0(folder):
    data = ring_run(folder, "")
    edges = deck.ring_edges(data["time"], data["v(ph)"])
    assert 1 / np.mean(np.diff(edges)) == pytest.approx(F0, rel=1e-6)

    # check pair 0 crosses where the phase passes whole cycles
    rising = measure.diff_crossings(data["time"], data["v(p0)"], data["v(p6)"], "rise")
    assert np.max(np.abs(rising[:edges.size] - edges[:rising.size])) < 0.2e-12

    # check the divider toggles at an eighth of the ring
    divided = measure.crossings(data["time"], data["v(div_clk)"], 0.35, "rise")
    assert 1 / np.mean(np.diff(divided)) == pytest.approx(F0 / 8, rel=1e-6)


def test_supply_step_arrives_in_two_parts(folder):
    print("supply up 1 % at 5 ns: 0.4 of the gain at once, the rest with a 10 ns lag")
    step = 5e-9
    data = ring_run(folder, "supply_gain=0.6 supply_share=0.4 supply_tau=10e-9", stop=75e-9,
                    supply=f"PWL(0 0.7 {step:.3e} 0.7 {step + 10e-12:.3e} 0.707)")
    rate = np.gradient(data["v(ph)"], data["time"])
    for after in (0.2e-9, 10e-9, 65e-9):
        inside = (data["time"] > step + after - 0.1e-9) & (data["time"] < step + after + 0.1e-9)
        expected = 0.006 * (0.4 + 0.6 * (1 - math.exp(-after / 10e-9)))
        assert np.mean(rate[inside]) / F0 - 1 == pytest.approx(expected, rel=0.02), after


def test_fine_code_moves_the_ring(folder):
    data = ring_run(folder, "fine0=369 fine_gain=1e-4")
    edges = deck.ring_edges(data["time"], data["v(ph)"])
    assert 1 / np.mean(np.diff(edges)) == pytest.approx(F0 * 1.01, rel=1e-6)


def test_one_pulse_gives_its_shift(folder):
    # a constant response of -0.02 cycles delays every later edge by 0.02 periods
    pulse_at = 3.1e-9
    data = ring_run(folder, "a0=-0.02", pulse_at=pulse_at)
    edges = deck.ring_edges(data["time"], data["v(ph)"])
    after = edges[edges > pulse_at + 50e-12]
    cycles = (after - edges[0]) * F0
    assert np.round(cycles) - cycles == pytest.approx(-0.02, abs=1e-4)


def test_pulse_shift_follows_the_ring_phase(folder):
    # response sin(2 pi u) of u = twice the ring phase, pulse centred 1/16 cycle after A rising
    centre = (10 + 1 / 16) / F0
    top = deck.PULSE_WIDTH - deck.PULSE_EDGE
    data = ring_run(folder, "as1=0.01", pulse_at=centre - deck.PULSE_EDGE - top / 2)
    edges = deck.ring_edges(data["time"], data["v(ph)"])
    late = edges[edges > centre + 50e-12][0]
    shift = (np.round((late - edges[0]) * F0) / F0 - (late - edges[0])) * F0
    # the pulse spans 0.2 of the response's period, which smooths its first harmonic by 7 %
    smoothing = np.sinc(2 * F0 * deck.PULSE_WIDTH)
    assert shift == pytest.approx(0.01 * math.sin(2 * math.pi * 2 / 16) * smoothing, rel=0.03)


def test_pulse_on_b_is_a_a_quarter_later(folder):
    # the same pulse a quarter cycle later on B shifts the ring as it does on A
    centre = (10 + 1 / 16) / F0
    top = deck.PULSE_WIDTH - deck.PULSE_EDGE
    shifts = []
    for node, delay in (("inj_a", 0.0), ("inj_b", 0.25 / F0)):
        start = centre + delay - deck.PULSE_EDGE - top / 2
        data = ring_run(folder, "as1=0.01 ac2=0.004", pulse_at=start, node=node)
        edges = deck.ring_edges(data["time"], data["v(ph)"])
        late = edges[edges > centre + delay + 50e-12][0]
        shifts.append((np.round((late - edges[0]) * F0) / F0 - (late - edges[0])) * F0)
    assert abs(shifts[0]) > 1e-3
    assert shifts[1] == pytest.approx(shifts[0], rel=1e-3)

    # check a pulse on B at A's instant gives another shift
    data = ring_run(folder, "as1=0.01 ac2=0.004", pulse_at=centre - deck.PULSE_EDGE - top / 2,
                    node="inj_b")
    edges = deck.ring_edges(data["time"], data["v(ph)"])
    late = edges[edges > centre + 50e-12][0]
    other = (np.round((late - edges[0]) * F0) / F0 - (late - edges[0])) * F0
    assert abs(other - shifts[0]) > 1e-3


def test_ring_edges_rejects_a_backward_phase():
    with pytest.raises(deck.ModelError):
        deck.ring_edges([0.0, 1.0, 2.0], [0.5, 1.5, 0.7])
    with pytest.raises(deck.ModelError):
        deck.ring_edges([0.0, 1.0, 2.0], [0.5, math.nan, 0.7])


def test_ring_edges_interpolates():
    edges = deck.ring_edges([0.0, 1.0, 2.0, 3.0], [0.5, 0.9, 1.3, 2.1])
    assert edges == pytest.approx([1.25, 2.875])


def test_capture_point():
    assert list(deck.capture_point([0.02, 0.98, 0.51, 0.45, 3.03])) == [0, 0, 2, 2, 0]


def test_phase_zero_places_the_first_pulse():
    table = {"f0": F0, "timing": {"pulse_centre": 57e-12}}
    inject = deck.START + 2 * deck.REF_PERIOD
    phase0 = deck.phase_zero(table, inject, 0.15)
    first = deck.START + 57e-12 + 2 * deck.REF_PERIOD
    assert (phase0 + F0 * first) % 1.0 == pytest.approx(0.15)


def test_register_writes_set_the_right_bits():
    names, lines = deck.register_sources(0.7, [(10e-9, 0x4, 0x3)])
    text = dict(zip(names, lines))
    assert "PWL(0 0)" not in text["reg_sel"]
    assert text["reg_addr2"].endswith("PWL(0 0)") is False
    assert text["reg_addr0"].endswith("PWL(0 0)")
    assert not text["reg_wdata0"].endswith("PWL(0 0)")
    assert not text["reg_wdata1"].endswith("PWL(0 0)")
    assert text["reg_wdata2"].endswith("PWL(0 0)")


def test_model_line_carries_both_responses():
    series = fit.fourier_fit(np.arange(8) / 8, np.full(8, -0.01))
    table = {"f0": F0, "band": 12, "fine": 469, "vdd": 0.7, "band_period": 0.05,
             "fine_gain": 1.3e-4, "fine_curve": 0.0, "supply_gain": 0.6, "vcm": 0.25,
             "swing": 0.3, "response_a": series, "response_ab": series}
    line = deck.ring_model(table, 0.25)
    assert " a0=-0.01 " in line and " q0=-0.01 " in line and "phase0=0.25" in line
