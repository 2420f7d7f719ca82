#!/usr/bin/env python3
"""Loop and band benches"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 400e6
REF_PERIOD = 1 / REF_HZ
BAND_BITS = 6
FINE_BITS = 10
FINE_TOP = 2**FINE_BITS - 1

# Transient settings: trap from a supply ramp with a 3 ps ceiling, over 100 steps a ring cycle.
# The time step can still collapse near a pulse edge (seen at 4 ps at two corners), so a run
# that fails that way is run once more at half the ceiling, which then holds for the bench.
MAX_STEP = 3e-12
RETRIES = 1
FREE_SETTLE = 0.5e-9
FREE_PERIODS = 4

# Loop run: quarter ratio 29/4 with A and B injected
LOOP_NUM = 29
LOOP_DEN = 4
LOOP_PAIRS = (0, 3)
LOOP_CYCLES = 56
LOOP_WINDOW = 40
START_PHASE_DEG = 150.0
GAIN_SHIFT = 5

# The pulse on the pair at its peak delays the ring every cycle (0.17 % in the first loop),
# and a pulse before the crossing pulls it only weakly. The start code is therefore found
# 0.3 % fast, so that the first pulses act on the strong side, and the integrator centres it.
SEARCH_BIAS = 0.003


class BenchError(RuntimeError):
    pass


def environment():
    """Read the corner that signoff (or make sim) hands over."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    corner = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    corner["vdd"] = float(corner["vdd"])
    corner["dir"] = Path(corner["dir"])
    return corner


class Simulator:
    """Writes decks into the run folder and runs ngspice on one thread."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = corner["dir"]
        self.folder.mkdir(parents=True, exist_ok=True)
        self.seconds = {}
        self.max_step = MAX_STEP
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
        if not osdi.is_file():
            raise BenchError(f"missing {osdi}")
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.corner['header']}",
            f".include {self.corner['netlist']}",
            f".include {ROOT / 'spice/ring.sp'}",
            f".include {ROOT / 'spice/top.sp'}",
            "Vdd vdd 0 PWL(0 0 100p {vdd})",
            "Vss vss 0 0",
        ])

    def run(self, name, deck):
        """Run one deck, once more at half the time-step ceiling if the step collapses."""
        for attempt in range(RETRIES + 1):
            try:
                return self.run_once(name, deck)
            except BenchError as error:
                if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                    raise
                ceiling = f"{self.max_step:.1e} uic"
                if ceiling not in deck:
                    raise
                self.max_step /= 2
                deck = deck.replace(ceiling, f"{self.max_step:.1e} uic")
                print(f"  {name}: time step collapsed, running again at a "
                      f"{self.max_step * 1e12:.1f} ps ceiling", flush=True)

    def run_once(self, name, deck):
        """Run one deck and return its log; any error or an unfinished run fails."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        print(f"  ngspice {name} ...", flush=True)
        begin = time.time()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        used = time.time() - begin
        self.seconds[name] = used
        log.write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
        errors = [line for line in result.stdout.splitlines()
                  if re.search(r"^\s*(error|fatal)|aborted|timestep too small|singular", line,
                               re.IGNORECASE)]
        if errors:
            raise BenchError(f"{name}: {errors[0].strip()} (see {log})")
        if "bench_done" not in result.stdout:
            raise BenchError(f"{name}: the run did not reach its end (see {log})")
        print(f"  ngspice {name} done in {used:.1f} s", flush=True)
        return result.stdout


def read_run(sim, name, probes, stop):
    """Read a run's waveforms and make sure the transient reached its stop time."""
    data = measure.read_wrdata(str(sim.folder / f"{name}.txt"), probes)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient ended at {data['time'][-1]:.4e} s "
                         f"of {stop:.4e} s")
    return data


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(prefix, value, width, vdd, inverted=False):
    """Static code lines as supply-level sources into the top's kit inverters."""
    suffix = "_n_in" if inverted else "_in"
    return [f"V{prefix}{k} {prefix}{k}{suffix} 0 {vdd if bit != inverted else 0}"
            for k, bit in enumerate(bits(value, width))]


def controls(vdd, pairs, gate):
    """Static injection controls, driven as their complement, pulse width at its nominal 10."""
    lines = [f"Ven{k} en{k}_n_in 0 {0 if k in pairs else vdd}" for k in range(6)]
    lines += [f"Vgate inj_gate_n_in 0 {0 if gate else vdd}",
              f"Vpw0 pw0_n_in 0 {vdd}", "Vpw1 pw1_n_in 0 0"]
    return lines


def ring_ic(vdd):
    """Start the ring in an oscillating state: pair 0 apart, the rest near mid swing."""
    level = 0.45 * vdd
    lines = []
    for k in range(12):
        phase = math.radians(-30.0 * k)
        value = level * (0.5 + 0.5 * math.sin(phase + math.pi / 2))
        lines.append(f"v(xtop.xring.p{k})={value:.4f}")
    return ".ic " + " ".join(lines)


def top_instance(fine_nodes, sel=("0", "vdd_sel1")):
    en_nodes = [f"en{k}_n_in" for k in range(6)]
    ports = ["ref_in", "inj_gate_n_in", "pw0_n_in", "pw1_n_in", *en_nodes,
             *[f"band{k}_n_in" for k in range(BAND_BITS)], *fine_nodes,
             sel[0], sel[1], "ref", *[f"samp{k}" for k in range(6)],
             "div_clk", "clk_out", "stopped", "vdd", "vss"]
    return "xtop " + " ".join(ports) + " top"


def reference_source(delay):
    """400 MHz reference with 20 ps edges, through a kit inverter into the top."""
    high = REF_PERIOD / 2 - 20e-12
    return "\n".join([
        f"Vsrc src 0 PULSE(0 {{vdd}} {delay:.6e} 20p 20p {high:.6e} {REF_PERIOD:.6e})",
        "xsrc vss vdd src ref_in INVx1_ASAP7_75t_R",
        "Cref ref_in vss {cwire}",
    ])


def loads():
    """Output clock into the fabric clock root, and the logic's input on div_clk."""
    return "\n".join([
        "Cload clk_out vss {50f*cscale}",
        "xdl vss vdd div_clk div_n INVx1_ASAP7_75t_R",
        "Cdl div_n vss {cwire}",
        "Vsel1 vdd_sel1 0 {vdd}",
    ])


def free_run(sim, name, band, fine, stop, strobe=False, delay=1.0e-9):
    """Free-running ring with injection off; returns the pair-0 rising crossings."""
    vdd = sim.corner["vdd"]
    fine_nodes = [f"fine{k}_in" for k in range(FINE_BITS)]
    deck = [sim.preamble(f"free run {name}"), reference_source(delay), loads(),
            top_instance(fine_nodes)]
    deck += code_sources("band", band, BAND_BITS, vdd, inverted=True)
    deck += code_sources("fine", fine, FINE_BITS, vdd)
    deck += controls(vdd, (), strobe)
    deck += [ring_ic(vdd), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "save v(xtop.xring.p0) v(xtop.xring.p6) v(ref) v(xtop.strobe)", "run",
             f"wrdata {name}.txt v(xtop.xring.p0) v(xtop.xring.p6) v(ref) v(xtop.strobe)",
             "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    data = read_run(sim, name, ["v(xtop.xring.p0)", "v(xtop.xring.p6)", "v(ref)",
                                "v(xtop.strobe)"], stop)
    t = data["time"]
    rising = measure.diff_crossings(t, data["v(xtop.xring.p0)"], data["v(xtop.xring.p6)"], "rise")
    strobes = measure.crossings(t, data["v(xtop.strobe)"], vdd / 2, "rise") if strobe else None
    return rising, strobes


def free_frequency(sim, band, fine, slowest=1.8e9):
    """Free-running frequency at one band and fine code, run long enough for the slowest case."""
    stop = FREE_SETTLE + FREE_PERIODS / slowest
    name = f"free_b{band}_f{fine}"
    rising, _ = free_run(sim, name, band, fine, stop)
    settled = rising[rising > FREE_SETTLE]
    if settled.size < 3:
        raise BenchError(f"{name}: the ring did not oscillate ({rising.size} crossings)")
    frequency = measure.frequency(settled)
    print(f"  band {band:2d} fine {fine:4d}: {frequency / 1e9:.4f} GHz", flush=True)
    return frequency


def search_codes(sim, target):
    """Band from the bank's 1/f line, checked at both fine ends, then fine by secant steps."""
    print(f"code search for {target / 1e9:.4f} GHz", flush=True)
    top_band = 2**BAND_BITS - 1
    middle = 2**(FINE_BITS - 1)
    half = 2**(BAND_BITS - 1)

    # place the band on a line of period against band code, from bands 0 and 32
    fast, slow = free_frequency(sim, 0, middle), free_frequency(sim, half, middle, slowest=1.0e9)
    if not slow <= target <= fast:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside bands 0 to {half} "
                         f"({slow / 1e9:.4f} to {fast / 1e9:.4f} GHz)")
    band = int(round((1 / target - 1 / fast) / (1 / slow - 1 / fast) * half))

    # step the band until its fine range brackets the target
    tried = set()
    while True:
        if band in tried or not 0 <= band <= top_band:
            raise BenchError(f"no band brackets {target / 1e9:.4f} GHz")
        tried.add(band)
        points = [(0, free_frequency(sim, band, 0)), (FINE_TOP, free_frequency(sim, band, FINE_TOP))]
        if target < points[0][1]:
            band += 1
        elif target > points[1][1]:
            band -= 1
        else:
            break

    # secant steps on the fine code
    for _ in range(3):
        (c0, f0), (c1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        code = int(round(c1 + (target - f1) * (c1 - c0) / (f1 - f0)))
        code = min(max(code, 0), FINE_TOP)
        if any(code == point[0] for point in points):
            break
        points.append((code, free_frequency(sim, band, code)))
        if abs(points[-1][1] / target - 1) < 2e-4:
            break
    code, frequency = min(points, key=lambda point: abs(point[1] - target))
    print(f"codes: band {band}, fine {code}, {frequency / 1e9:.5f} GHz "
          f"({(frequency / target - 1) * 100:+.3f} %)", flush=True)
    return band, code, frequency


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
    ratio_bits = [high if bit else low for bit in reversed(bits(ratio, 6))]
    gain_bits = [high if bit else low for bit in reversed(bits(GAIN_SHIFT, 3))]
    init_bits = [high if bit else low for bit in reversed(bits(fine_init, FINE_BITS))]
    fine_out = [f"fine_d{k}" for k in reversed(range(FINE_BITS))]
    fine_in = [f"fine{k}_in" for k in reversed(range(FINE_BITS))]
    samples = [f"samp_d{k}" for k in reversed(range(6))]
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
        "alogic [ref_d rst_d enable_d load_d " + " ".join(ratio_bits + gain_bits + init_bits + samples)
        + "]",
        "+ [" + " ".join(fine_out) + " cross_d1 cross_d0 valid_d early_d agree_d full_d] track_logic",
        ".model track_logic d_cosim simulation=\"ivlng\" sim_args=[\"track_cosim.vvp\"] delay=1e-12",
        "adac [" + " ".join(fine_out) + "]",
        "+ [" + " ".join(fine_in) + "] to_code",
        f".model to_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12",
        "aprobe [cross_d1 cross_d0 valid_d early_d agree_d] [cross1 cross0 valid early agree] to_probe",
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
              "v(early)", "v(agree)"] + [f"v(fine{k}_in)" for k in range(FINE_BITS)]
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
    target = LOOP_NUM / LOOP_DEN * REF_HZ
    build_logic(sim)
    band, fine, frequency = search_codes(sim, target * (1 + SEARCH_BIAS))
    delay = align_start(sim, band, fine, frequency)
    data = loop_deck(sim, "loop", band, fine, delay, LOOP_PAIRS, LOOP_CYCLES)
    report_loop(sim, data, band, fine, delay, frequency)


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
    code = np.zeros(ref_falls.size)
    for k in range(FINE_BITS):
        code += (sample_at(t, data[f"v(fine{k}_in)"], ref_falls) > vdd / 2) * 2**k
    settled = ref_falls > start
    misses = int(np.sum(~(agree & valid)[settled]))
    first = int(np.argmax(valid)) if valid.any() else -1
    print("cycle crossing valid agree fine")
    for k in range(ref_falls.size):
        print(f"{k:5d} {crossing[k]:8d} {int(valid[k]):5d} {int(agree[k]):5d} {int(code[k]):4d}")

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


def ring_deck(sim, title):
    """The ring with its pair loads, codes through kit inverters, injection and strobe off."""
    lines = [
        f"* {title}",
        f".include {sim.corner['header']}",
        f".include {sim.corner['netlist']}",
        f".include {ROOT / 'spice/ring.sp'}",
        "Vdd vdd 0 PWL(0 0 100p {vdd})",
        "Vss vss 0 0",
        "Voff off 0 0",
        "xring band0 band1 band2 band3 band4 band5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9",
        "+ off off off off off off off samp0 samp1 samp2 samp3 samp4 samp5 tap0 vdd vss ring",
        "Ct0 tap0 vss {1.5f*cscale}",
    ]
    for k in range(BAND_BITS):
        lines += [f"xb{k} vss vdd band{k}_n_in band{k} INVx3_ASAP7_75t_R", f"Cwb{k} band{k} vss {{cwire}}"]
    for k in range(FINE_BITS):
        lines += [f"xf{k} vss vdd fine{k}_in fn{k} INVx1_ASAP7_75t_R", f"Cwf{k} fn{k} vss {{cwire}}"]
    for k in range(6):
        lines += [f"xl{k} vss vdd samp{k} samp{k}_n INVx1_ASAP7_75t_R", f"Cwl{k} samp{k}_n vss {{cwire}}"]
    return lines


def band_sweep(sim, name, fine, bands, segments, vdd_scale=1.0):
    """Step the band code through one transient at a fixed fine code."""
    vdd = sim.corner["vdd"]
    deck = ring_deck(sim, f"band sweep {name}")
    if vdd_scale != 1.0:
        deck = [line.replace("PWL(0 0 100p {vdd})", f"PWL(0 0 100p {{vdd*{vdd_scale}}})")
                for line in deck]
    starts = np.concatenate([[0.0], np.cumsum(segments)])
    for k in range(BAND_BITS):
        points = []
        for index, band in enumerate(bands):
            level = 0 if (band >> k) & 1 else vdd
            points += [f"{starts[index] + (20e-12 if index else 0):.6e} {level}",
                       f"{starts[index + 1]:.6e} {level}"]
        deck.append(f"Vband{k} band{k}_n_in 0 PWL(" + " ".join(points) + ")")
    deck += code_sources("fine", fine, FINE_BITS, vdd)
    stop = starts[-1]
    ring = "xring"
    deck += [ring_ic(vdd).replace("xtop.xring", ring), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"]
    probes = [f"v({ring}.p0)", f"v({ring}.p6)"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
             "run", f"wrdata {name}.txt " + " ".join(probes), "echo bench_done", "quit",
             ".endc", ".end", ""]
    sim.run(name, "\n".join(deck))
    data = read_run(sim, name, probes, stop)
    both = np.sort(np.concatenate([
        measure.diff_crossings(data["time"], data[probes[0]], data[probes[1]], direction)
        for direction in ("rise", "fall")]))
    result = {}
    for index, band in enumerate(bands):
        inside = both[(both > starts[index] + BAND_SETTLE) & (both < starts[index + 1])]
        if inside.size < 4:
            raise BenchError(f"{name}: band {band} gave {inside.size} crossings")
        result[band] = measure.frequency(inside) / 2
    return result


BAND_SETTLE = 0.35e-9
BAND_PERIODS = 2.6


def band_segments(ends, bands):
    """Segment lengths from a 1/f line between the measured end bands."""
    (first, f_first), (last, f_last) = ends
    lengths = []
    for band in bands:
        period = 1 / f_first + (band - first) / (last - first) * (1 / f_last - 1 / f_first)
        lengths.append(BAND_SETTLE + BAND_PERIODS * period * 1.15)
    return np.array(lengths)


def bands_bench(sim):
    top_band = 2**BAND_BITS - 1
    bands = list(range(2**BAND_BITS))
    middle = 2**(FINE_BITS - 1)

    # size the segments from the two end bands
    ends = {}
    for fine in (0, FINE_TOP):
        edge = band_sweep(sim, f"ends_fine{fine}", fine, [0, top_band], [3e-9, 4.5e-9])
        ends[fine] = [(0, edge[0]), (top_band, edge[top_band])]
    low = band_sweep(sim, "bands_fine0", 0, bands, band_segments(ends[0], bands))
    high = band_sweep(sim, "bands_fine_top", FINE_TOP, bands, band_segments(ends[FINE_TOP], bands))
    table = [(band, low[band], high[band]) for band in bands]
    print("band f_fine0_ghz f_fine_top_ghz range_pct")
    for band, f_low, f_high in table:
        print(f"{band:4d} {f_low / 1e9:10.4f} {f_high / 1e9:10.4f} {(f_high / f_low - 1) * 100:8.2f}")
    overlap, pair = measure.band_overlap_pct(table)
    f_low, f_high = measure.band_ends(table)
    ranges = [(f_top / f_bottom - 1) * 100 for _, f_bottom, f_top in table]

    # supply sensitivity at mid band and mid code
    vdd = sim.corner["vdd"]
    nominal = band_sweep(sim, "supply_nom", middle, [32], [3e-9])[32]
    raised = band_sweep(sim, "supply_up", middle, [32], [3e-9], 1.01)[32]
    sensitivity = measure.supply_sensitivity(nominal, raised, vdd, vdd * 1.01)

    print(f"overlap_band = {min(pair)}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"fine_range_min_pct = {min(ranges):.2f}")
    print(f"bank_ratio = {high[0] / high[top_band]:.3f}")
    print(f"supply_sens = {sensitivity:.3f}")


OFFSET_SEEDS = 30
OFFSET_STEPS = 9


def sampler_devices(netlist):
    """Device names and fin counts of the sampler subcircuit."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "sampler"]:
            inside = True
        elif inside and fields and fields[0].lower().startswith(".ends"):
            break
        elif inside and fields and fields[0][0] in "Nn":
            fins = [field for field in fields if field.lower().startswith("nfin=")]
            if not fins:
                raise BenchError(f"sampler device {fields[0]} has no nfin")
            devices.append((fields[0].lower(), int(fins[0].split("=")[1])))
    if not devices:
        raise BenchError("no sampler subcircuit in the netlist")
    return devices


def sampler_offset_bench(sim):
    """Offset of 30 seeded samplers, six a run, by a binary search on the input trim."""
    sigma_fin = float(os.environ.get("SIGNOFF_VT_SIGMA_FIN", "nan"))
    if not math.isfinite(sigma_fin):
        raise BenchError("SIGNOFF_VT_SIGMA_FIN is not set")
    devices = sampler_devices(sim.corner["netlist"])
    circuit = (ROOT / "benches/sampler.sp").read_text().split(".control")[0].splitlines()[1:]
    offsets = []
    for run in range(OFFSET_SEEDS // 6):
        lines = [f"* sampler offset run {run}", f".include {sim.corner['header']}",
                 f".include {sim.corner['netlist']}", *circuit, ".control",
                 "alter vmode dc = 0", "alter @vstrobe[pulse] = [ {vdd} 0 0.98n 20p 20p 0.5n 1.5n ]"
                 .replace("{vdd}", str(sim.corner["vdd"]))]

        # draw every device's threshold offset from its sampler's seed
        for slot in range(1, 7):
            seed = 6 * run + slot
            draws = np.random.default_rng(seed).standard_normal(len(devices))
            for (name, fins), draw in zip(devices, draws):
                lines.append(f"alter @n.xs{slot}.{name}[delvtrand] = "
                             f"{sigma_fin / math.sqrt(fins) * draw:.6e}")
        lines += ["stop when time > 1.7e-9", "tran 1p 14.5e-9 0 2p",
                  "let vhalf = v(vdd)[0]/2"]
        lines += [f"let trim{slot} = 0" for slot in range(1, 7)]
        lines += ["let step = 0.032", "let k = 0", f"while k lt {OFFSET_STEPS}",
                  "  let n = length(time)"]
        for slot in range(1, 7):
            lines += [f"  if v(q{slot})[n-1] gt vhalf", f"    let trim{slot} = trim{slot} - step",
                      "  else", f"    let trim{slot} = trim{slot} + step", "  end",
                      f"  let value = trim{slot}", f"  alter v.xd{slot}.vtrim dc = $&value"]
        lines += ["  let step = step/2", "  delete all", "  let k = k + 1",
                  f"  if k lt {OFFSET_STEPS}", "    let tnext = 1.7e-9 + k*1.5e-9",
                  "    stop when time > $&tnext", "    resume", "  end", "end"]
        lines += [f"echo \"offset {slot} = $&trim{slot}\"" for slot in range(1, 7)]
        lines += ["echo bench_done", "quit", ".endc", ".end", ""]
        log = sim.run(f"offset{run}", "\n".join(lines))
        found = re.findall(r"^offset (\d) = (\S+)", log, re.MULTILINE)
        if len(found) != 6:
            raise BenchError(f"offset{run}: {len(found)} of 6 offsets printed")
        for slot, value in found:
            offsets.append(float(value) * 1000)
            print(f"seed {6 * run + int(slot)}: offset {offsets[-1]:+.2f} mV", flush=True)

    # print the figures
    values = np.array(offsets)
    three_sigma = 3 * values.std(ddof=1)
    print(f"sampler_offset_mean_mv = {values.mean():.3f}")
    print(f"sampler_offset_sigma_mv = {values.std(ddof=1):.3f}")
    print(f"sampler_offset_max_mv = {np.abs(values).max():.3f}")
    print(f"sampler_offset_3sigma_mv = {max(three_sigma, np.abs(values).max()):.3f}")


def main(argv):
    benches = {"loop": loop_bench, "pilot": pilot_bench, "bands": bands_bench,
               "sampler_offset": sampler_offset_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: bench.py " + "|".join(benches), file=sys.stderr)
        return 2
    try:
        corner = environment()
        sim = Simulator(corner)
        benches[argv[1]](sim)
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
