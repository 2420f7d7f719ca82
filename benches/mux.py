"""Transistor mux bench"""

import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
from logic_cases import (CONTROL, PRESET, PRESET_BAND_EDGES, PRESET_FINE_EDGES, PRESET_GATE_EDGES,
                         PRESET_NOW, RATIO, START, WINDOW)
from loop import PRESETS
from simulator import (FINE_BITS, REF_HZ, REF_PERIOD, ROOT, BenchError, Simulator, free_run,
                       loads, preset_codes, ring_ic, top_instance)

sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402

QUARTER = 29
FALLBACK = 28

# Free-running codes for 28/4, from `CODES_RATIO=28 python3 benches/bench.py codes` at the
# corners' own wire load, as the loop's table for 29/4
FALLBACK_PRESETS = {
    "tt_0p70v_25c": (16, 524, "codes bench at tt_0p70v_25c: 2.80002 GHz"),
    "ss_0p665v_125c": (9, 314, "codes bench at ss_0p665v_125c: 2.79952 GHz"),
    "ff_0p735v_m40c": (28, 414, "codes bench at ff_0p735v_m40c: 2.80009 GHz"),
}

WINDOW_SHIFT = 3

# A preset written on edge k takes the band after edge k + 1, the fine code after k + 2, and
# turns injection on and releases the output after edge k + 6 (the logic bench's counts).
PRESET_RELEASE_EDGES = PRESET_GATE_EDGES
FIRST_WRITE = 2
BRIDGE_DELAY = 30e-12

# The sampler decides about 12 ps after its strobe, so a ring in lock has pair A rising there.
DECISION_DELAY = 12e-12

# refmon holds at the tenth div_clk edge after the last reference edge, 10.3 to 11.4 reference
# cycles at 28/4. A gap is caught once the reference misses the seventh, so at 29/4 five
# missing edges never reach the threshold (six can, at some phases), and twelve missing edges
# leave the output running on the held codes for one to two cycles before the return.
SHORT_GAP = 5
LOSS_GAP = 12
SUPPLY_STEP = 0.01
SUPPLY_RAMP = 1e-9

# Bench forms: reference cycles watched after each event, and the chains run side by side.
# The reference returns from the short gap and from the loss at a share of the output period
# of its own at each corner in the CI form, and at three shares at every corner in the long form.
FORMS = {
    "ci": {"release": 1, "supply": 1, "gap": 1, "switch": 1, "loss": 4, "returns": 1,
           "workers": 1},
    "long": {"release": 10, "supply": 20, "gap": 15, "switch": 10, "loss": 10, "returns": 3,
             "workers": 3},
    "pilot": {"release": 2, "returns": 1, "workers": 1, "pilot": True},
}
CORNER_PHASE = {"tt_0p70v_25c": 0.0, "ss_0p665v_125c": 0.35, "ff_0p735v_m40c": 0.7}

PROBES = ["v(ref)", "v(clk_out)", "v(xtop.sel0)", "v(xtop.sel1)", "v(stopped)",
          "v(xtop.inj_gate)", "v(xtop.en3)", "v(ref_lost)", "v(locked)", "v(vdd)",
          "v(xtop.xring.p0)", "v(xtop.xring.p6)", "v(xtop.strobe)"] \
    + [f"v(fine{k}_in)" for k in range(FINE_BITS)]

# The top takes every static control as its complement, so the wrapper inverts them.
WRAPPER = """`timescale 1ps / 1ps

module mux_ctrl (
    input  wire [31:0] din,
    output wire [30:0] dout
);

  wire [30:0] full;

  ocafracmult_ctrl_cosim logic_top (
      .din (din),
      .dout(full)
  );

  assign dout = {full[30:27], ~full[26:21], full[20:11], ~full[10:0]};

endmodule
"""


def output_period(ratio):
    return 4 / (ratio * REF_HZ)


# Pulse measurement

def pulses(t, v, level):
    """Start, width and level of every whole pulse between successive crossings of level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, high = times[order], high[order]
    if times.size and np.any(high[1:] == high[:-1]):
        raise ValueError("output crossings do not alternate")
    return times[:-1], np.diff(times), high[:-1]


def ratio_at(instants, segments):
    """Ratio in use at each instant, from (time from which it holds, ratio) segments."""
    if not segments:
        raise ValueError("no ratio segments")
    starts = np.array([begin for begin, _ in segments], dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise ValueError("ratio segments out of order")
    index = np.searchsorted(starts, np.asarray(instants, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise ValueError("a pulse starts before the first ratio segment")
    return np.array([segments[i][1] for i in index], dtype=float)


def pulse_shares(starts, widths, segments):
    """Each pulse as a share of the output period of the ratio in use at its start, in %."""
    ratios = ratio_at(starts, segments)
    return np.asarray(widths, dtype=float) / output_period(ratios) * 100


def window_minimum(starts, widths, shares, begin, end):
    """Smallest share among the pulses that overlap a window, with its start and count."""
    starts = np.asarray(starts, dtype=float)
    inside = np.flatnonzero((starts < end) & (starts + np.asarray(widths) > begin))
    if inside.size == 0:
        raise ValueError(f"no output pulse between {begin:.4e} and {end:.4e} s")
    worst = inside[int(np.argmin(np.asarray(shares)[inside]))]
    return float(shares[worst]), float(starts[worst]), int(inside.size)


def min_pulse(t, v, level, segments):
    """Narrowest pulse of a run as a share of its output period (%), its start and the count."""
    starts, widths, _ = pulses(t, v, level)
    if starts.size == 0:
        raise ValueError("the output never pulsed")
    shares = pulse_shares(starts, widths, segments)
    worst = int(np.argmin(shares))
    return float(shares[worst]), float(starts[worst]), int(starts.size)


# Event schedule

class Chain:
    """Reference edges, register writes, supply and events of one chained transient."""

    def __init__(self, name, delay, codes):
        self.name = name
        self.delay = delay
        self.codes = codes
        self.slot = 0
        self.shift = 0.0
        self.edges = {}
        self.writes = []
        self.supply = None
        self.events = []
        self.segments = []
        self.ratio = None

    def at(self, slot):
        return self.delay + slot * REF_PERIOD + self.shift

    def advance(self, count):
        for _ in range(count):
            self.edges[self.slot] = self.at(self.slot)
            self.slot += 1

    def event(self, name, kind, begin, after, **extra):
        self.advance(after + 1)
        self.events.append(dict(extra, name=name, kind=kind, begin=begin,
                                end=self.at(self.slot), ratio=self.ratio))
        self.events[-1].setdefault("label", name)

    def release(self, ratio, after, name, prepare=None):
        """Preset at the ratio's codes, which releases the output six edges later.

        The first preset writes RATIO and PRESET ahead of its command and WINDOW after it, and
        prepare (a ratio) writes the next preset's RATIO and PRESET while this one runs.
        """
        if not self.edges:
            band, fine = self.codes[ratio]
            self.advance(FIRST_WRITE)
            self.writes += [(self.slot, RATIO, ratio),
                            (self.slot + 1, PRESET, (band << 10) | fine),
                            (self.slot + 4, WINDOW, WINDOW_SHIFT)]
            self.advance(2)
        control = self.slot
        self.writes.append((control, CONTROL, PRESET_NOW))
        if prepare is not None:
            band, fine = self.codes[prepare]
            self.writes += [(control + 3, RATIO, prepare),
                            (control + 4, PRESET, (band << 10) | fine)]
        begin = self.at(control)
        self.segments.append((self.at(control + PRESET_BAND_EDGES), ratio))
        self.advance(PRESET_RELEASE_EDGES)
        self.ratio = ratio
        self.event(name, "release", begin, after, release=self.at(self.slot))

    def supply_step(self, after):
        self.supply = self.at(self.slot) + 0.3 * REF_PERIOD
        self.event("supply_step", "supply", self.supply, after)

    def stop(self):
        """Restart written, which stops the output; the next preset follows two edges later."""
        control = self.slot
        self.writes.append((control, CONTROL, START))
        self.event("stop", "stop", self.at(control), 1)

    def gap(self, missing, after, phase=0.0):
        """Reference edges left out, the returning edges moved by phase output periods.

        A short gap keeps the output running. A loss is two events: the hold while the
        reference is away, and the stop after it returns.
        """
        last = self.at(self.slot - 1)
        self.slot += missing
        self.shift += phase * output_period(self.ratio)
        back = self.at(self.slot)
        if missing < LOSS_GAP:
            self.event(f"short_gap_{phase:.2f}", "short_gap", last, after, back=back,
                       missing=missing, label="short_gap")
            return
        self.events.append({"name": "loss", "label": "loss", "kind": "loss", "begin": last,
                            "back": back, "end": back, "ratio": self.ratio, "missing": missing})
        self.event(f"return_{phase:.2f}", "return", back, after, phase=phase, label="return")

    def check(self):
        slots = [slot for slot, _, _ in self.writes]
        if len(set(slots)) != len(slots) or not set(slots) <= set(self.edges):
            raise BenchError(f"{self.name}: register writes collide or fall in a gap")
        self.writes.sort()
        return self


def chain_plan(name, delay, form, codes, phase):
    """Release at 29/4, supply step, short gap, stop, release at the fallback codes (the
    quarter-to-fallback switch), then a reference loss and its return. The reference comes
    back from the short gap and from the loss with its edges moved by phase output periods."""
    chain = Chain(name, delay, codes)
    if form.get("pilot"):
        chain.release(QUARTER, form["release"], "release")
        return chain.check()
    chain.release(QUARTER, form["release"], "release", prepare=FALLBACK)
    chain.supply_step(form["supply"])
    chain.gap(SHORT_GAP, form["gap"], phase)
    chain.stop()
    chain.release(FALLBACK, form["switch"], "switch")
    chain.gap(LOSS_GAP, form["loss"], phase)
    return chain.check()


def plans(form, delay, codes, corner):
    """The chains of one bench form, each returning at its own phase."""
    if form["returns"] == 1:
        return [chain_plan("mux_chain", delay, form, codes, CORNER_PHASE.get(corner, 0.0))]
    return [chain_plan(f"mux_chain{k}", delay, form, codes, k / form["returns"])
            for k in range(form["returns"])]


# Deck

def reference_lines(chain):
    """Reference edges through a kit inverter: the source falls where ref is to rise."""
    high = REF_PERIOD / 2 - 20e-12
    points = ["0 {vdd}"]
    for slot in sorted(chain.edges):
        rise = chain.edges[slot]
        points += [f"{rise:.6e} {{vdd}}", f"{rise + 20e-12:.6e} 0",
                   f"{rise + 20e-12 + high:.6e} 0", f"{rise + 40e-12 + high:.6e} {{vdd}}"]
    return ["Vsrc src 0 PWL(" + " ".join(points) + ")",
            "xsrc vss vdd src ref_in INVx1_ASAP7_75t_R",
            "Cref ref_in vss {cwire}"]


def supply_line(chain):
    if chain.supply is None:
        return "Vdd vdd 0 PWL(0 0 100p {vdd})"
    at = chain.supply
    return (f"Vdd vdd 0 PWL(0 0 100p {{vdd}} {at:.6e} {{vdd}} {at + SUPPLY_RAMP:.6e} "
            f"{{vdd*{1 + SUPPLY_STEP}}})")


def logic_lines(vdd, chain):
    """The whole control logic through d_cosim, its codes into the top's kit inverters."""
    writes = [(chain.edges[slot], address, data) for slot, address, data in chain.writes]
    names, lines = deck.register_sources(vdd, writes)
    inputs = ["ref_d", "div_d", "rst_d"] + [f"{name}_d" for name in names] + ["stopped_d"] \
        + [f"samp_d{k}" for k in reversed(range(6))]
    analog = ["ref", "div_clk", "rst_a"] + [f"{name}_a" for name in names] + ["stopped"] \
        + [f"samp{k}" for k in reversed(range(6))]
    flags = ["locked_d", "quarter_failed_d", "cal_failed_d", "ref_lost_d"]
    band = [f"band_d{k}" for k in reversed(range(6))]
    fine = [f"fine_d{k}" for k in reversed(range(FINE_BITS))]
    rest = [f"en_d{k}" for k in reversed(range(6))] + ["gate_d", "sel_d1", "sel_d0",
                                                       "pw_d1", "pw_d0"]
    code_nodes = [f"band{k}_n_in" for k in reversed(range(6))] \
        + [f"fine{k}_in" for k in reversed(range(FINE_BITS))] \
        + [f"en{k}_n_in" for k in reversed(range(6))] \
        + ["inj_gate_n_in", "sel1_n_in", "sel0_n_in", "pw1_n_in", "pw0_n_in"]
    lines += [
        f"Vrst rst_a 0 PWL(0 0 20p 0 40p {vdd})",
        "ain [" + " ".join(analog) + "]", "+ [" + " ".join(inputs) + "] to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "alogic [" + " ".join(inputs) + "]",
        "+ [" + " ".join(flags + band + fine + rest) + "] mux_logic",
        '.model mux_logic d_cosim simulation="ivlng" sim_args=["mux_ctrl.vvp"] delay=1e-12',
        "acode [" + " ".join(band + fine + rest) + "]", "+ [" + " ".join(code_nodes) + "] to_code",
        f".model to_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=1e-15 t_rise=20e-12 t_fall=20e-12",
        "aflag [" + " ".join(flags) + "] [locked quarter_failed cal_failed ref_lost] to_probe",
        ".model to_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        "t_rise=1e-12 t_fall=1e-12",
    ]
    return lines


def build_logic(folder):
    """Compile the whole logic in the bench's wrapper for Icarus."""
    (folder / "mux_ctrl.sv").write_text(WRAPPER)
    sources = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "track_cosim.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "mux_ctrl", "-o", "mux_ctrl.vvp",
                             "mux_ctrl.sv", *map(str, sources)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed on the whole logic: " + result.stdout.strip())


def chain_deck(sim, chain):
    vdd = sim.corner["vdd"]
    stop = max(chain.edges.values()) + REF_PERIOD / 2
    preamble = sim.preamble(f"mux {chain.name}").replace("Vdd vdd 0 PWL(0 0 100p {vdd})",
                                                         supply_line(chain))
    if supply_line(chain) not in preamble:
        raise BenchError("the preamble's supply line has another form than the bench replaces")
    fine_nodes = [f"fine{k}_in" for k in range(FINE_BITS)]
    lines = [preamble, *reference_lines(chain), loads(),
             top_instance(fine_nodes, sel=("sel0_n_in", "sel1_n_in"))]
    lines += logic_lines(vdd, chain)
    lines += [ring_ic(vdd), f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic",
              ".control", "set filetype=binary", "save " + " ".join(PROBES), "run",
              "rusage totiter", f"write {chain.name}.raw " + " ".join(PROBES),
              "echo bench_done", "quit", ".endc", ".end", ""]
    return "\n".join(lines), stop


def run_chain(sim, chain):
    text, stop = chain_deck(sim, chain)
    sim.run(chain.name, text)
    try:
        return deck.read_raw(sim.folder / f"{chain.name}.raw", PROBES, stop)
    except deck.ModelError as error:
        raise BenchError(str(error)) from error


# Codes and start phase

def free_crossings(sim, name, band, fine, stop):
    """Pair-0 rising crossings, reference rises and strobes of a free run with the gate on."""
    rising, strobes = free_run(sim, name, band, fine, stop, strobe=True)
    data = measure.read_wrdata(str(sim.folder / f"{name}.txt"),
                               ["v(xtop.xring.p0)", "v(ref)"])
    rises = measure.crossings(data["time"], data["v(ref)"], sim.corner["vdd"] / 2, "rise")
    settled = rising[rising > 0.5e-9]
    if settled.size < 3:
        raise BenchError(f"{name}: the ring did not oscillate")
    print(f"  band {band:2d} fine {fine:4d}: {measure.frequency(settled) / 1e9:.4f} GHz",
          flush=True)
    return settled, rises, strobes


def searched_rises(sim, band, fine):
    """Pair-0 rising crossings of a free run that the code search made in this bench, or None."""
    name = f"free_b{band}_f{fine}"
    if name not in sim.seconds:
        return None
    data = measure.read_wrdata(str(sim.folder / f"{name}.txt"),
                               ["v(xtop.xring.p0)", "v(xtop.xring.p6)"])
    rising = measure.diff_crossings(data["time"], data["v(xtop.xring.p0)"],
                                    data["v(xtop.xring.p6)"], "rise")
    settled = rising[rising > 0.5e-9]
    return settled if settled.size >= 3 else None


def start_delay(sim, band, fine):
    """Reference delay that brings pair A's rising crossing to the decision instant at the
    first gated strobe of the first preset.

    The ring runs from .ic at the logic's reset codes (band 32, fine 512) until the preset
    reaches the band and then the fine code, so three free runs give its phase there.
    """
    stop = 2.5e-9
    reset = searched_rises(sim, 32, 512)
    runs = [("phase_band", band, 512), ("phase_preset", band, fine)]
    if reset is None:
        runs.insert(0, ("phase_reset", 32, 512))

    # Run the free runs side by side, because they are independent and the chain waits for them.
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        found = list(pool.map(lambda run: free_crossings(sim, run[0], run[1], run[2], stop), runs))
    if reset is None:
        reset = found.pop(0)[0]
    middle, _, _ = found[0]
    preset, rises, strobes = found[1]

    # The free run's source starts falling at 1 ns plus its high time, and ref follows it
    # through the kit inverter and the receiver.
    source_fall = 1.0e-9 + REF_PERIOD / 2
    rises = rises[rises > source_fall]
    strobes = strobes[strobes > rises[0]] if strobes is not None and rises.size else []
    if len(strobes) == 0:
        raise BenchError("phase_preset: no strobe after a reference edge")
    lag = rises[0] - source_fall
    after_edge = strobes[0] - rises[rises < strobes[0]][-1]
    period_reset = 1 / measure.frequency(reset)
    f_middle, f_preset = measure.frequency(middle), measure.frequency(preset)

    # Find the phase at the first gated strobe for a reference delay of 1 ns. The gate reaches
    # the pulse generator before the release edge's own pulse, so that edge strobes first.
    delay = 1.0e-9 + lag
    control = FIRST_WRITE + 2
    band_at = delay + (control + PRESET_BAND_EDGES) * REF_PERIOD + BRIDGE_DELAY
    fine_at = delay + (control + PRESET_FINE_EDGES) * REF_PERIOD + BRIDGE_DELAY
    strobe_at = delay + (control + PRESET_RELEASE_EDGES) * REF_PERIOD + after_edge
    phase = (band_at - reset[0]) / period_reset + f_middle * (fine_at - band_at) \
        + f_preset * (strobe_at - fine_at)
    target = -DECISION_DELAY * f_preset
    shift = ((target - phase) % 1.0) * period_reset
    print(f"start phase: ref {lag * 1e12:.1f} ps after its source, strobe "
          f"{after_edge * 1e12:.1f} ps after ref, reference delayed {shift * 1e12:.1f} ps more "
          "for pair A at the decision instant", flush=True)
    return 1.0e-9 + shift


# Event checks

class Run:
    """Waveforms of one chain, read as levels and edges."""

    def __init__(self, data, vdd):
        self.t = data["time"]
        self.data = data
        self.vdd = vdd

    def high(self, probe, when, level=None):
        level = self.vdd / 2 if level is None else level
        return bool(np.interp(when, self.t, self.data[probe]) > level)

    def edges(self, probe, direction, begin, end, level=None):
        level = self.vdd / 2 if level is None else level
        times = measure.crossings(self.t, self.data[probe], level, direction)
        return times[(times > begin) & (times < end)]

    def fine(self, when):
        return sum(2**k for k in range(FINE_BITS) if self.high(f"v(fine{k}_in)", when))

    def always(self, probe, begin, end, level=None):
        level = self.vdd / 2 if level is None else level
        inside = (self.t > begin) & (self.t < end)
        return bool(np.all(self.data[probe][inside] > level))


def check_release(run, event):
    begin, end = event["begin"], event["end"]
    rises = run.edges("v(xtop.sel0)", "rise", begin, end)
    if rises.size != 1:
        return False, f"out_sel rose {rises.size} times"
    outputs = run.edges("v(clk_out)", "rise", rises[0], end)
    # Pair B fires on every other pulse once the quarter prediction holds, so look over two
    # reference cycles.
    last = (run.t > end - 2 * REF_PERIOD) & (run.t < end)
    quarter = bool(np.any(run.data["v(xtop.en3)"][last] > run.vdd / 2))
    count = outputs.size
    rate = (count - 1) / (outputs[-1] - outputs[0]) if count > 2 else 0.0
    seen = count >= 4 and quarter == (event["ratio"] % 2 == 1) \
        and abs(rate * output_period(event["ratio"]) - 1) < 0.02
    return seen, (f"released {(rises[0] - begin) / REF_PERIOD:.1f} cycles after the preset, "
                  f"{count} output cycles at {rate / 1e9:.4f} GHz, pair B "
                  f"{'on' if quarter else 'off'}")


def check_supply(run, event):
    begin, end = event["begin"], event["end"]
    grown = float(np.interp(begin + SUPPLY_RAMP, run.t, run.data["v(vdd)"])) / run.vdd - 1
    stopped = run.high("v(stopped)", end)
    running = run.edges("v(clk_out)", "rise", end - REF_PERIOD, end).size >= 4 \
        and run.high("v(xtop.sel0)", end)
    outcome = "stop acknowledged" if stopped else "output running" if running else "neither"
    return (abs(grown - SUPPLY_STEP) < 0.1 * SUPPLY_STEP and (stopped or running),
            f"supply up {grown:.2%}, {outcome} at the end")


def check_short_gap(run, event):
    begin, end = event["begin"], event["end"]
    lost = run.edges("v(ref_lost)", "rise", begin, end, 0.5)
    gated = run.always("v(xtop.inj_gate)", begin, end)
    outputs = run.edges("v(clk_out)", "rise", begin, event["back"])
    seen = lost.size == 0 and gated and outputs.size >= 4
    return seen, (f"{event['missing']} edges missing, loss "
                  f"{'flagged' if lost.size else 'not flagged'}, gate "
                  f"{'held' if gated else 'dropped'}, {outputs.size} output cycles in the gap")


def check_stop(run, event):
    """out_sel falls, the stop is acknowledged and clk_out stays low after it."""
    begin, end = event["begin"], event["end"]
    stops = run.edges("v(xtop.sel0)", "fall", begin, end)
    acknowledged = run.edges("v(stopped)", "rise", begin, end)
    if stops.size == 0 or acknowledged.size == 0:
        return False, (f"out_sel {'fell' if stops.size else 'held'}, "
                       f"stop {'acknowledged' if acknowledged.size else 'not acknowledged'}")
    after = run.edges("v(clk_out)", "rise", acknowledged[0], end).size \
        + run.edges("v(clk_out)", "fall", acknowledged[0], end).size
    low = not run.high("v(clk_out)", end)
    return after == 0 and low, (f"stop acknowledged {(acknowledged[0] - begin) / REF_PERIOD:.1f} "
                                f"cycles after the edge, {after} output edges after it, output "
                                f"{'low' if low else 'high'} at the end")


def check_loss(run, event):
    """Loss flagged in the gap, injection off, fine code held and the output running on."""
    begin, back = event["begin"], event["back"]
    lost = run.edges("v(ref_lost)", "rise", begin, back, 0.5)
    if lost.size == 0:
        return False, "loss not flagged in the gap"
    gate_off = not run.high("v(xtop.inj_gate)", lost[0] + 0.2e-9)
    held = run.fine(lost[0] + 0.2e-9)
    kept = held == run.fine(back - 0.1e-9)
    running = run.edges("v(clk_out)", "rise", lost[0], back).size
    seen = gate_off and kept and running >= 4
    return seen, (f"loss flagged {(lost[0] - begin) / REF_PERIOD:.1f} cycles after the last "
                  f"edge, gate {'off' if gate_off else 'on'}, fine {held} "
                  f"{'held' if kept else 'moved'}, {running} output cycles on")


CHECKS = {"release": check_release, "supply": check_supply, "short_gap": check_short_gap,
          "stop": check_stop, "loss": check_loss, "return": check_stop}


def start_phase(run, release):
    """Ring phase past pair A rising at the first strobe after a release, against the decision
    instant, in degrees."""
    rising = measure.diff_crossings(run.t, run.data["v(xtop.xring.p0)"],
                                    run.data["v(xtop.xring.p6)"], "rise")
    strobes = run.edges("v(xtop.strobe)", "rise", release, release + 2 * REF_PERIOD)
    before = rising[rising < strobes[0]] if strobes.size else rising[:0]
    if before.size < 2:
        raise BenchError("no strobe after the release, or no ring crossing before it")
    period = before[-1] - before[-2]
    phase = 360.0 * ((strobes[0] - before[-1]) / period % 1.0)
    target = -360.0 * DECISION_DELAY / period
    return (phase - target + 180.0) % 360.0 - 180.0


def judge(sim, chain, data):
    """Pulse minima and event checks of one chain; returns per-event results and the
    narrowest pulse from the first preset on."""
    vdd = sim.corner["vdd"]
    run = Run(data, vdd)
    starts, widths, _ = pulses(run.t, data["v(clk_out)"], vdd / 2)
    first = chain.events[0]["begin"]
    early = int(np.sum(starts < first))
    if early:
        print(f"  {chain.name}: {early} output pulses before the first preset, from the "
              "clock mux's start from .ic, left out", flush=True)
    starts, widths = starts[starts >= first], widths[starts >= first]
    if starts.size == 0:
        raise BenchError(f"{chain.name}: the output never pulsed")
    shares = pulse_shares(starts, widths, chain.segments)
    results = []
    for event in chain.events:
        seen, text = CHECKS[event["kind"]](run, event)
        try:
            share, start, count = window_minimum(starts, widths, shares, event["begin"],
                                                 event["end"])
        except ValueError as error:
            share, start, count = math.nan, math.nan, 0
            seen, text = False, f"{text}; {error}"
        print(f"  {chain.name} {event['name']}: {'seen' if seen else 'NOT SEEN'}, {text}; "
              f"narrowest of {count} pulses {share:.2f} % at {start * 1e9:.3f} ns", flush=True)
        results.append(dict(event, share=share, seen=seen, count=count))
    first = chain.events[0]
    offset = start_phase(run, first["release"])
    print(f"  {chain.name}: pair A {offset:+.1f} degrees from the decision instant at the first "
          "gated strobe", flush=True)
    results[0]["start_deg"] = offset
    worst = int(np.argmin(shares))
    print(f"  {chain.name}: narrowest of {starts.size} output pulses {shares[worst]:.2f} % at "
          f"{starts[worst] * 1e9:.3f} ns", flush=True)
    return results, float(shares[worst])


def mux_bench(sim):
    form_name = os.environ.get("MUX_FORM", "ci")
    if form_name not in FORMS:
        raise BenchError(f"MUX_FORM={form_name}: not one of {', '.join(FORMS)}")
    form = FORMS[form_name]
    begin = time.time()

    # codes at this corner
    codes = {QUARTER: preset_codes(sim, PRESETS, QUARTER / 4 * REF_HZ, 0)}
    band, fine = (0, 0) if form.get("pilot") else preset_codes(sim, FALLBACK_PRESETS,
                                                               FALLBACK / 4 * REF_HZ, 0)
    codes[FALLBACK] = (band, fine)
    print(f"codes: {QUARTER}/4 band {codes[QUARTER][0]} fine {codes[QUARTER][1]}, "
          f"{FALLBACK}/4 band {band} fine {fine}", flush=True)
    delay = start_delay(sim, *codes[QUARTER])

    # chained transients, each in a folder of its own when they run side by side
    chains = plans(form, delay, codes, sim.corner["corner"])
    if len(chains) == 1:
        sims = [sim]
    else:
        sims = [Simulator(dict(sim.corner, dir=sim.folder / chain.name)) for chain in chains]
    for worker in sims:
        worker.max_step = sim.max_step
        build_logic(worker.folder)
    for chain in chains:
        print(f"{chain.name}: {len(chain.edges)} reference edges over "
              f"{(max(chain.edges.values()) - chain.delay) / REF_PERIOD:.1f} cycles, events "
              + ", ".join(event["name"] for event in chain.events), flush=True)
    with ThreadPoolExecutor(max_workers=form["workers"]) as pool:
        waves = list(pool.map(run_chain, sims, chains))

    # judge every event of every chain
    results, worst = [], math.inf
    for worker, chain, data in zip(sims, chains, waves):
        chain_results, chain_worst = judge(worker, chain, data)
        results += chain_results
        worst = min(worst, chain_worst)
    chain_seconds = sum(worker.seconds[chain.name] for worker, chain in zip(sims, chains))
    every = [sim] + [worker for worker in sims if worker is not sim]
    setup_seconds = sum(sum(worker.seconds.values()) for worker in every) - chain_seconds
    cycles = sum((max(chain.edges.values()) - chain.delay) / REF_PERIOD for chain in chains)
    seen = sum(result["seen"] for result in results)

    # print the figures
    run_name = "transistor run" + ("s" if len(chains) > 1 else "") + " with the whole logic"
    print(f"min_pulse_pct = {worst:.3f}   {run_name}, every clk_out pulse from the first preset")
    labels = list(dict.fromkeys(result["label"] for result in results))
    for label in labels:
        chosen = [result for result in results if result["label"] == label]
        worst_event = min(chosen, key=lambda result: result["share"])
        print(f"min_pulse_{label}_pct = {worst_event['share']:.3f}   {run_name}, smallest of "
              f"{len(chosen)} {worst_event['name']} window{'s' if len(chosen) > 1 else ''}")
    offsets = [result["start_deg"] for result in results if "start_deg" in result]
    print(f"start_phase_deg = {max(offsets, key=abs):.1f}   {run_name}, pair A against the "
          "decision instant at the first gated strobe, largest over the runs")
    print(f"events_seen = {seen}   of {len(results)} planned, {run_name}")
    print(f"events_planned = {len(results)}")
    print(f"chain_ref_cycles = {cycles:.1f}")
    print(f"chain_s_per_ref_cycle = {chain_seconds / cycles:.1f}")
    print(f"setup_s = {setup_seconds:.0f}   code search and start-phase free runs")
    print(f"ngspice_s = {chain_seconds + setup_seconds:.0f}")
    print(f"bench_wall_s = {time.time() - begin:.0f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.0f}   processor time of every ngspice "
          "run, Icarus included")
    missing = [result["name"] for result in results if not math.isfinite(result["share"])]
    if missing:
        raise BenchError("no output pulse in the window of " + ", ".join(missing))
