"""Noise budget arithmetic and ISF read-out"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import noise  # noqa: E402

PERIOD = 312.5e-12
CASES = ROOT / "tests/cases"


def test_white_noise_with_a_sinusoidal_isf_matches_the_closed_form():
    # L = Gamma_rms^2 * S_i / (2 * (2 pi df)^2) for a one-sided S_i (Hajimiri and Lee, 1998)
    theta = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    amplitude, density = 3e13, 4e-24
    df = np.array([1e6, 1e7, 1e8])
    psd = noise.phase_psd(amplitude * np.cos(theta), np.full(64, density),
                          np.zeros((64, 3)), df)
    closed = (amplitude**2 / 2) * density / (2 * (2 * math.pi * df)**2)
    print("white, sinusoidal ISF: L", psd / 2, "closed form", closed)
    assert psd / 2 == pytest.approx(closed, rel=1e-9)
    assert not np.allclose(psd, closed, rtol=0.2, atol=0)


def test_flicker_follows_the_mean_of_the_isf():
    theta = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    df = np.array([1e6, 1e7])
    flicker = np.tile(1e-18 / df, (48, 1))
    steady = noise.phase_psd(np.full(48, 2e13), np.zeros(48), flicker, df)
    assert steady == pytest.approx((2e13)**2 * 1e-18 / df / (2 * math.pi * df)**2, rel=1e-9)
    swinging = noise.phase_psd(2e13 * np.sin(theta), np.zeros(48), flicker, df)
    print("flicker: steady ISF", steady, "zero-mean ISF", swinging)
    assert np.all(swinging < 1e-12 * steady)


def test_band_limited_noise_under_a_steady_isf_follows_its_own_density():
    theta = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    df = np.array([1e6, 1e8])
    slow = np.tile([4e-20, 1e-20], (16, 1))
    psd = noise.phase_psd(np.full(16, 1.5e13), np.full(16, 1e-22), np.zeros((16, 2)), df, slow)
    # the density at the carrier sets nothing when the ISF does not swing
    assert psd == pytest.approx((1.5e13)**2 * np.array([4e-20, 1e-20]) / (2 * math.pi * df)**2,
                                rel=1e-9)
    flat = noise.phase_psd(3e13 * np.cos(theta), np.full(16, 1e-22), np.zeros((16, 2)), df,
                           np.full((16, 2), 1e-22))
    assert flat == pytest.approx(noise.phase_psd(3e13 * np.cos(theta), np.full(16, 1e-22),
                                                 np.zeros((16, 2)), df), rel=1e-9)


def test_shaping_at_dc_and_nyquist():
    beta = 0.4
    low = np.array([1.0])
    nyquist = np.array([noise.REF_HZ / 2])
    print("shaping:", noise.ring_shaping(low, beta), noise.ring_shaping(nyquist, beta))
    assert noise.ring_shaping(low, beta)[0] == pytest.approx(
        (2 * math.pi * 1.0 / noise.REF_HZ / beta)**2, rel=1e-3)
    assert noise.ring_shaping(nyquist, beta)[0] == pytest.approx((2 / (2 - beta))**2, rel=1e-12)
    assert noise.reference_shaping(low, beta)[0] == pytest.approx(1.0, rel=1e-9)
    assert noise.reference_shaping(nyquist, beta)[0] == pytest.approx((beta / (2 - beta))**2,
                                                                      rel=1e-12)
    other = noise.ring_shaping(nyquist, 0.6)[0]
    assert other == pytest.approx((2 / 1.4)**2, rel=1e-12) and other != pytest.approx(
        noise.ring_shaping(nyquist, beta)[0], rel=0.05)


def test_integral_against_closed_forms():
    df = noise.band_grid()
    level = 1e-3
    falling = noise.integrate(df, level / df**2)
    assert falling == pytest.approx(level * (1 / 1e6 - 1 / 200e6), rel=1e-9)
    flat = noise.integrate(df, np.full(df.size, 1e-14))
    assert flat == pytest.approx(1e-14 * (200e6 - 1e6), rel=1e-9)
    steep = noise.integrate(df, level / df**3)
    assert steep == pytest.approx(level / 2 * (1 / 1e6**2 - 1 / 200e6**2), rel=1e-9)
    sigma = noise.jitter_ps(df, np.full(df.size, 1e-14), 3.2e9)
    print("flat 1e-14 rad^2/Hz at 3.2 GHz:", sigma, "ps")
    assert sigma == pytest.approx(math.sqrt(1e-14 * 199e6) / (2 * math.pi * 3.2e9) * 1e12,
                                  rel=1e-9)


def test_reference_floor_scales_with_the_ratio():
    df = np.array([1e7])
    level = 2 * 10**((-150 + 20 * math.log10(8)) / 10)
    assert noise.reference_psd(df, 8)[0] == pytest.approx(level)
    assert noise.reference_psd(df, 29 / 4)[0] < noise.reference_psd(df, 8)[0]


def test_sampled_white_noise_keeps_its_power():
    freq = np.geomspace(1e6, 1e11, 200)
    density = np.where(freq < 2e10, 1e-16, 1e-30)
    df = np.geomspace(1e6, 199e6, 50)
    sampled = noise.sampled_psd(freq, density, 400e6, df)
    # the power up to 20 GHz spreads over the band below 200 MHz
    expected = 1e-16 * 2e10 / 200e6
    print("sampled white:", sampled[[0, -1]], "expected", expected)
    assert np.allclose(sampled, expected, rtol=0.03, atol=0)


def test_edge_slew_of_a_sine():
    t = np.linspace(0, 4 / 3.2e9, 4001)
    v = 0.35 + 0.35 * np.sin(2 * math.pi * 3.2e9 * t)
    assert noise.edge_slew(t, v, 0.35) == pytest.approx(2 * math.pi * 3.2e9 * 0.35, rel=1e-3)
    with pytest.raises(ValueError):
        noise.edge_slew(t, v, 0.9)


def kicked_pairs(kicks, shifts, stop=12e-9, step=0.25e-12):
    """Six sine pairs 30 degrees apart whose phase jumps by each shift at each kick."""
    t = np.arange(0, stop, step)
    delay = np.zeros(t.size)
    for at, shift in zip(kicks, shifts):
        delay -= np.where(t > at, shift, 0.0)
    phase = 2 * math.pi * (t - delay) / PERIOD
    kinds = []
    for pair in range(6):
        a = 0.2 + 0.15 * np.sin(phase - math.radians(30 * pair))
        b = 0.2 - 0.15 * np.sin(phase - math.radians(30 * pair))
        for direction in ("rise", "fall"):
            kinds.append(measure.diff_crossings(t, a, b, direction))
    return kinds


def test_kick_read_out_gives_both_signs():
    kicks = [2.0e-9 + 0.25 * PERIOD, 4.0e-9 + 0.6 * PERIOD, 6.0e-9 + 0.05 * PERIOD]
    shifts = [0.8e-12, -0.5e-12, 1.5e-12]
    kinds = kicked_pairs(kicks, shifts)
    phases, found, spreads, periods = noise.kick_shifts(kinds, kicks, PERIOD, 0.5e-9, 12e-9)
    print("shifts", found * 1e12, "phases", np.degrees(phases))
    assert found == pytest.approx(shifts, abs=0.01e-12)
    assert periods == pytest.approx(PERIOD, rel=1e-5)
    # pair 0 rises at whole periods, moved earlier by the shifts before each kick
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    expected = np.degrees(2 * math.pi * (((np.array(kicks) + earlier) / PERIOD) % 1.0))
    assert np.degrees(phases) == pytest.approx(expected, abs=0.05)
    assert expected[0] == pytest.approx(234.0)
    assert np.all(spreads < 0.02e-12)


def test_kick_read_out_refuses_a_gap_without_crossings():
    kicks = [2.0e-9, 4.0e-9]
    kinds = [kind[(kind < 1.0e-9) | (kind > 4.5e-9)] for kind in kicked_pairs(kicks, [0, 0])]
    with pytest.raises(ValueError):
        noise.kick_shifts(kinds, kicks, PERIOD, 0.5e-9, 12e-9)


def test_periodic_interpolation_wraps():
    phases = np.radians([10.0, 100.0, 200.0, 350.0])
    values = np.array([1.0, 2.0, -1.0, 3.0])
    at = np.radians([5.0, 355.0, 150.0, 370.0])
    assert noise.periodic_interp(phases, values, at) == pytest.approx([1.5, 2.5, 0.5, 1.0])
    with pytest.raises(ValueError):
        noise.periodic_interp(phases[:1], values[:1], at)


def test_double_kicks_land_at_the_phase_of_the_kick_before():
    plan, stop = noise.kick_plan(PERIOD)
    shares = [((at - noise.FIRST_KICK) / PERIOD) % 1.0 for _, _, at in plan]
    for k in noise.DOUBLE_KICKS:
        assert plan[k][0] == "p0" and plan[k][1] == 2 * plan[k - 1][1]
        assert shares[k] == pytest.approx(shares[k - 1], abs=1e-9)
    assert sorted(shares[k] for k in noise.DOUBLE_KICKS)[-1] - sorted(
        shares[k] for k in noise.DOUBLE_KICKS)[0] > 0.5
    assert [node for node, _, _ in plan].count("vring") == 5
    assert stop > plan[-1][2]


def test_linearity_ratio_uses_strong_partners_only():
    gammas = np.full(noise.KICKS, 1e12)
    nodes = np.array(["vring" if k % 5 == 4 else "p0" for k in range(noise.KICKS)])
    gammas[0], gammas[1] = 2.0e13, 2.1e13
    gammas[6], gammas[7] = 1.0e11, 3.0e11
    gammas[10], gammas[11] = -1.5e13, -1.2e13
    gammas[4] = 9e13
    ratios = noise.linearity(gammas, nodes)
    # vring's large ISF sets no scale, and the weak pair at kicks 6 and 7 is left out
    assert ratios == pytest.approx([1.05, 0.8])
    gammas[[0, 10]] = 1e11
    with pytest.raises(noise.NoiseError):
        noise.linearity(gammas, nodes)


def test_ring_devices_at_p0():
    devices = dict(noise.node_devices("p0"))
    print(len(devices), "devices on p0")
    assert devices["n.xring.xs5.nmp2"] is True
    assert devices["n.xring.xs5.nlp2"] is True
    assert devices["n.xring.xs5.nmn2"] is False
    assert "n.xring.xc0.nsw5" in devices and "n.xring.xt0.nminp" in devices
    assert "n.xring.xs1.nmp1" not in devices
    supply = noise.supply_devices()
    assert "n.xring.xdac.nbase" in supply and "n.xring.xbias.nn2b" in supply
    assert "n.xring.xdac.ncas" in supply and "n.xring.xbias.nn2" not in supply
    with pytest.raises(noise.NoiseError):
        noise.node_devices("nowhere")


def test_noise_table_reads_the_columns():
    table = noise.read_table(CASES / "noise_table.txt", ["onoise_spectrum", "onoise_n.x.nm1"])
    assert table["frequency"][0] == pytest.approx(1e6)
    assert table["onoise_n.x.nm1"][1] == pytest.approx(2e-12)
    white, slow, flicker = noise.split_noise(
        {"frequency": np.array([1e6, 1e7, 1e8]), "onoise_d": np.array([5e-12, 3e-12, 3e-12]),
         "onoise_d_1overf": np.array([4e-12, 1.26e-12, 0.4e-12])}, ["d"], 1e8)
    assert white["d"] == pytest.approx(9e-24 - 0.16e-24, rel=1e-9)
    assert flicker["d"][0] == pytest.approx(16e-24)
    assert slow["d"][0] == pytest.approx(9e-24)


@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_garbled.txt", "noise_short.txt"])
def test_missing_or_garbled_noise_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name, ["onoise_spectrum", "onoise_n.x.nm1"])


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.phase_psd(np.ones(4), np.ones(3), np.zeros((4, 1)), np.array([1e6]))
    with pytest.raises(ValueError):
        noise.phase_psd(np.ones(4), -np.ones(4), np.zeros((4, 1)), np.array([1e6]))
    with pytest.raises(ValueError):
        noise.integrate(np.array([1e6, 2e6]), np.array([1e-10, 0.0]))
    with pytest.raises(ValueError):
        noise.check_beta(0.0)
    with pytest.raises(ValueError):
        noise.check_beta(1.5)
