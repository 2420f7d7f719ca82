"""Whole transistor loop at 29/4 with the tracking RTL"""

import subprocess

import numpy as np

import measure
from simulator import (BAND_BITS, FINE_BITS, REF_HZ, REF_PERIOD, ROOT, BenchError, bits,
                       code_sources, controls, free_frequency, loads, read_run,
                       reference_source, ring_ic, search_codes, top_instance)

# Loop run: quarter ratio 29/4 with A and B injected, settled, then a 40-cycle window
LOOP_NUM = 29
LOOP_DEN = 4
LOOP_PAIRS = (0, 3)
SETTLE_CYCLES = 36
LOOP_WINDOW = 40
LOOP_CYCLES = SETTLE_CYCLES + LOOP_WINDOW + 2
START_PHASE_DEG = 150.0

# Track gains as the register block resets them: 4 LSB a cycle at the start, halving at each
# sign reversal down to 1/8 LSB a cycle (a shift of s is 2^s/128 LSB).
START_SHIFT = 9
TRACK_SHIFT = 4

# Free-running codes for 29/4 at each corner, from `python3 benches/bench.py codes` (the
# codes bench, transistors, injection off). The loop starts from them, so its first task is
# to take up the injection pull.
PRESETS = {
    "tt_0p70v_25c": (14, 295, "codes bench at tt_0p70v_25c: 2.89964 GHz"),
    "ss_0p665v_125c": (9, 496, "codes bench at ss_0p665v_125c: 2.89973 GHz"),
    "ff_0p735v_m40c": (29, 408, "codes bench at ff_0p735v_m40c: 2.90010 GHz"),
}


def build_logic(sim):
    """Compile the tracking RTL for d_cosim into the run folder."""
    sources = [ROOT / "rtl/track_cosim.sv", ROOT / "rtl/track.sv", ROOT / "rtl/crossing_decode.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", "track_cosim.vvp", *map(str, sources)],
                            cwd=sim.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stdout.strip())


def logic_block(vdd, fine_init, ratio, enable_at):
    """Tracking RTL through d_cosim; every code it drives leaves through a dac_bridge."""
    high, low = "logic_high", "logic_low"

    def levels(value, width):
        return [high if bit else low for bit in reversed(bits(value, width))]

    inputs = (levels(ratio % 4, 2) + levels(START_SHIFT, 4) + levels(TRACK_SHIFT, 4)
              + levels(fine_init, FINE_BITS) + [f"samp_d{k}" for k in reversed(range(6))])
    fine_out = [f"fine_d{k}" for k in reversed(range(FINE_BITS))]
    fine_in = [f"fine{k}_in" for k in reversed(range(FINE_BITS))]
    gear = [f"gear_d{k}" for k in reversed(range(4))]
    return "\n".join([
        f"Vrst rst_a 0 PWL(0 0 20p 0 40p {vdd})",
        f"Venable enable_a 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd})",
        "Vload load_a 0 0",
        f"Vhigh high_a 0 {vdd}",
        "Vlow low_a 0 0",
        "aadc [ref rst_a enable_a load_a high_a low_a samp0 samp1 samp2 samp3 samp4 samp5]",
        f"+ [ref_d rst_d enable_d load_d {high} {low} samp_d0 samp_d1 samp_d2 samp_d3 samp_d4 samp_d5]"
        " to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "alogic [ref_d rst_d enable_d load_d " + " ".join(inputs) + "]",
        "+ [" + " ".join(fine_out) + " cross_d1 cross_d0 valid_d early_d agree_d full_d miss_d "
        + " ".join(gear) + "] track_logic",
        ".model track_logic d_cosim simulation=\"ivlng\" sim_args=[\"track_cosim.vvp\"] delay=1e-12",
        "adac [" + " ".join(fine_out) + "]",
        "+ [" + " ".join(fine_in) + "] to_code",
        f".model to_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12",
        "aprobe [cross_d1 cross_d0 valid_d early_d agree_d miss_d " + " ".join(gear) + "]",
        "+ [cross1 cross0 valid early agree miss gear3 gear2 gear1 gear0] to_probe",
        ".model to_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        "t_rise=1e-12 t_fall=1e-12",
    ])


def loop_deck(sim, name, band, fine, delay, pairs, cycles):
    """The whole transistor loop at 29/4 with the tracking RTL."""
    vdd = sim.corner["vdd"]
    fine_nodes = [f"fine{k}_in" for k in range(FINE_BITS)]
    stop = delay + cycles * REF_PERIOD
    enable_at = delay + REF_PERIOD
    probes = ["v(ref)", "v(clk_out)", "v(xtop.xring.p0)", "v(xtop.xring.p6)", "v(xtop.xring.p3)",
              "v(xtop.xring.p9)", "v(xtop.strobe)", "v(cross1)", "v(cross0)", "v(valid)",
              "v(early)", "v(agree)", "v(miss)"] + [f"v(gear{k})" for k in range(4)] \
        + [f"v(fine{k}_in)" for k in range(FINE_BITS)]
    deck = [sim.preamble(f"loop {name}"), reference_source(delay), loads(),
            top_instance(fine_nodes)]
    deck += code_sources("band", band, BAND_BITS, vdd, inverted=True)
    deck += controls(vdd, pairs, True)
    deck += [logic_block(vdd, fine, LOOP_NUM, enable_at)]
    deck += [ring_ic(vdd), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
             "run", "rusage totiter", f"wrdata {name}.txt " + " ".join(probes),
             "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    return read_run(sim, name, probes, stop)


def ring_phase_at(rising, period, instants):
    """Ring phase in degrees after the last pair-0 rising crossing, at each instant."""
    phases = []
    for instant in instants:
        before = rising[rising <= instant]
        if before.size == 0:
            raise BenchError("no pair-0 crossing before the first strobe")
        phases.append(360.0 * ((instant - before[-1]) / period % 1.0))
    return np.array(phases)


def align_start(sim, band, fine, frequency):
    """Shift the reference so that the first pulse meets the ring far from A rising."""
    delay = 1.0e-9
    data = loop_deck(sim, "loop_align", band, fine, delay, pairs=(), cycles=3)
    t = data["time"]
    vdd = sim.corner["vdd"]
    rising = measure.diff_crossings(t, data["v(xtop.xring.p0)"], data["v(xtop.xring.p6)"], "rise")
    # skip any strobe that the supply ramp makes before the first reference edge
    strobes = measure.crossings(t, data["v(xtop.strobe)"], vdd / 2, "rise")
    strobes = strobes[strobes > delay]
    if strobes.size < 2:
        raise BenchError("align run: fewer than two strobes after the first reference edge")
    period = 1 / frequency
    phase = ring_phase_at(rising, period, strobes[:1])[0]
    shift = ((START_PHASE_DEG - phase) / 360.0 % 1.0) * period
    print(f"align: first strobe at {phase:.0f} deg after A rising, reference delayed "
          f"{shift * 1e12:.1f} ps for {START_PHASE_DEG:.0f} deg", flush=True)
    return delay + shift


def loop_bench(sim):
    corner = sim.corner["corner"]
    if corner not in PRESETS:
        raise BenchError(f"no preset codes for {corner}; run the codes bench there first")
    band, fine, source = PRESETS[corner]
    print(f"preset codes: band {band}, fine {fine} ({source})", flush=True)
    build_logic(sim)
    frequency = free_frequency(sim, band, fine)
    delay = align_start(sim, band, fine, frequency)
    data = loop_deck(sim, "loop", band, fine, delay, LOOP_PAIRS, LOOP_CYCLES)
    report_loop(sim, data, band, fine, delay, frequency)


def codes_bench(sim):
    """Free-running codes for 29/4 at this corner, for the loop's preset table."""
    target = LOOP_NUM / LOOP_DEN * REF_HZ
    band, fine, frequency = search_codes(sim, target)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ghz = {frequency / 1e9:.6f}")


def sample_at(t, v, instants):
    return np.interp(instants, t, v)


def report_loop(sim, data, band, fine, delay, frequency):
    vdd = sim.corner["vdd"]
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_falls = measure.crossings(t, data["v(ref)"], vdd / 2, "fall")
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    if ref_edges.size < LOOP_WINDOW + 8:
        raise BenchError(f"only {ref_edges.size} reference edges in the loop run")
    start = ref_edges[-(LOOP_WINDOW + 2)]
    error = measure.freq_error_ppm(out_edges, ref_edges, LOOP_NUM, LOOP_DEN, LOOP_WINDOW, start)
    wander = measure.phase_wander_ps(out_edges, ref_edges, 4, start)

    # read the logic at each falling edge of ref
    crossing = np.rint(sample_at(t, data["v(cross1)"], ref_falls) * 2
                       + sample_at(t, data["v(cross0)"], ref_falls)).astype(int)
    agree = sample_at(t, data["v(agree)"], ref_falls) > 0.5
    valid = sample_at(t, data["v(valid)"], ref_falls) > 0.5
    gear = np.zeros(ref_falls.size, dtype=int)
    for k in range(4):
        gear += (sample_at(t, data[f"v(gear{k})"], ref_falls) > 0.5).astype(int) * 2**k
    code = np.zeros(ref_falls.size)
    for k in range(FINE_BITS):
        code += (sample_at(t, data[f"v(fine{k}_in)"], ref_falls) > vdd / 2) * 2**k
    settled = ref_falls > start
    misses = int(np.sum(~(agree & valid)[settled]))
    first = int(np.argmax(valid)) if valid.any() else -1
    print("cycle crossing valid agree gear fine")
    for k in range(ref_falls.size):
        print(f"{k:5d} {crossing[k]:8d} {int(valid[k]):5d} {int(agree[k]):5d} {gear[k]:4d} "
              f"{int(code[k]):4d}")

    # print the figures
    print(f"band_code = {band}")
    print(f"fine_start = {fine}")
    print(f"fine_end = {int(code[-1])}")
    print(f"free_running_ghz = {frequency / 1e9:.6f}")
    print(f"first_crossing = {crossing[first] if first >= 0 else -1}")
    print(f"snapshot_misses = {misses}")
    print(f"freq_error_ppm = {abs(error):.3f}")
    print(f"phase_wander_ps = {wander:.3f}")
    print(f"loop_sim_s = {sim.seconds['loop']:.0f}")


def pilot_bench(sim):
    """Time reference cycles of the whole loop at this corner, one thread."""
    build_logic(sim)
    band, fine = 2**(BAND_BITS - 1), 2**(FINE_BITS - 1)
    for cycles in (1, 3):
        loop_deck(sim, f"pilot{cycles}", band, fine, 1.0e-9, LOOP_PAIRS, cycles)
    cost = (sim.seconds["pilot3"] - sim.seconds["pilot1"]) / 2
    print(f"pilot_s_per_ref_cycle = {cost:.1f}")
    print(f"pilot_s_one_cycle_run = {sim.seconds['pilot1']:.1f}")
