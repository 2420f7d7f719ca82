"""ngspice runs and deck pieces shared by the command benches"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 400e6
REF_PERIOD = 1 / REF_HZ
BAND_BITS = 6
FINE_BITS = 10
FINE_TOP = 2**FINE_BITS - 1

# Transient settings: trap from a supply ramp with a 3 ps ceiling, over 100 steps a ring cycle.
# A run whose time step still collapses is run again at two thirds of the ceiling, at most
# twice, and the last ceiling then holds for the bench. At ff the mux chain collapsed at the same
# edge at 3, 1.5 and 1 ps and went past it at 2 ps, so a smaller ceiling alone is no cure.
MAX_STEP = 3e-12

# The bias settles within 1.6 ns of the supply ramp at every corner, so its copy into the DAC's
# gate filter is let go at 3 ns. The copy's 10 Ohm lets the 2 pF follow the 100 ps ramp within
# 0.5 ns. At 100 Ohm the filter still sat 1 % slow in the ring's first 2.7 ns at ss.
FEED_RELEASE = 3e-9
RETRIES = 2
RETRY_SCALE = 2 / 3

# Capacitance added to every node at the corners that need it. At ff and -40 C Newton stops
# converging on a kit inverter net whose driver is kicked past the rail by a fast edge, at any
# step, so runs at a 2 or 3 ps ceiling collapsed. A fifth of a wire load lets them through at
# 3 ps, and it slows the ring there by about 0.1 %, which the loop takes up in its code.
NODE_SHUNT = {"ff_0p735v_m40c": 3e-17}

FREE_SETTLE = 0.5e-9
FREE_PERIODS = 4

# Wire load of every local net when the preset code tables were searched (the corners' cwire)
PRESET_CWIRE = 0.15e-15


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
        lines = [
            f"* {title}",
            f".include {self.corner['header']}",
            f".include {self.corner['netlist']}",
            f".include {ROOT / 'spice/ring.sp'}",
            f".include {ROOT / 'spice/top.sp'}",
            "Vdd vdd 0 PWL(0 0 100p {vdd})",
            "Vss vss 0 0",
        ]
        shunt = NODE_SHUNT.get(self.corner["corner"])
        if shunt:
            lines.append(f".options cshunt={shunt:.0e}")
        return "\n".join(lines)

    def run(self, name, deck):
        """Run one deck, again at a smaller time-step ceiling if the step collapses."""
        for attempt in range(RETRIES + 1):
            try:
                return self.run_once(name, deck)
            except BenchError as error:
                if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                    raise
                ceiling = f"{self.max_step:.1e} uic"
                if ceiling not in deck:
                    raise
                self.max_step *= RETRY_SCALE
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
    return "\n".join([".ic " + " ".join(lines), *feed_precharge("xtop.xring.vbp", "xtop.xring.xdac")])


# DAC gate filters and the lines they hold
FEED_FILTERS = (("vbp", "vbpf"), ("vbase", "vbasef"), ("vcas", "vcasf"))


def feed_precharge(vbp, dac):
    """Bench lines that hold the DAC's gate filters at their lines until FEED_RELEASE, then let go.

    The product charges the filters through their 1 MOhm during the sequencer's power-up wait,
    which no transistor bench can afford to run. The start-up bench runs that charge itself.
    vbp is the bias output's node, dac the DAC instance, whose own lines feed the other filters.
    """
    lines = []
    for line, filtered in FEED_FILTERS:
        source = vbp if line == "vbp" else f"{dac}.{line}"
        lines += [f"Efeed_{line} feed_{line} 0 {source} 0 1",
                  f"Sfeed_{line} feed_{line} {dac}.{filtered} feed_hold 0 feed_switch"]
    return [*lines,
            f"Vfeed feed_hold 0 PWL(0 1 {FEED_RELEASE:.3e} 1 {FEED_RELEASE + 10e-12:.3e} 0)",
            ".model feed_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15"]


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


def preset_codes(sim, presets, target, clearance):
    """Band and fine code from a preset table, or searched again at another wire load.

    The tables hold codes searched at the corners' own wire load. A run at any other load (the
    wire-load report doubles it) moves the ring by a few percent, more than the injection holds,
    so that run searches its own codes and the table stays as it is.
    """
    corner = sim.corner["corner"]
    if corner not in presets:
        raise BenchError(f"no preset codes for {corner}; run the codes bench there first")
    band, fine, source = presets[corner]
    text = os.environ.get("SIGNOFF_CWIRE")
    if text is None:
        raise BenchError("missing environment: SIGNOFF_CWIRE")
    cwire = float(text)
    if not cwire > 0:
        raise BenchError(f"SIGNOFF_CWIRE={text}: not a wire load")
    if math.isclose(cwire, PRESET_CWIRE, rel_tol=1e-6):
        print(f"preset codes: band {band}, fine {fine} ({source})", flush=True)
        return band, fine

    # search again at this run's wire load
    print(f"wire load {cwire:.3g} F, preset codes searched at {PRESET_CWIRE:.3g} F "
          f"(band {band}, fine {fine}), so the codes are searched again for this run", flush=True)
    band, fine, frequency = search_codes(sim, target)
    if not clearance <= fine <= FINE_TOP - clearance:
        raise BenchError(f"searched fine code {fine} lies within {clearance} of an end of its "
                         f"band {band}, where the bench's probe codes do not fit")
    print(f"preset codes: band {band}, fine {fine} (code search in this run at a wire load of "
          f"{cwire:.3g} F: {frequency / 1e9:.5f} GHz)", flush=True)
    return band, fine
