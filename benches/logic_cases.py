"""Logic bench cases"""

import copy
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import deck  # noqa: E402
import measure  # noqa: E402

PERIOD = deck.REF_PERIOD
FINE_TOP = 2**deck.FINE_BITS - 1
MIDDLE = 2**(deck.FINE_BITS - 1)

# Registers
CONTROL = 0x0
RATIO = 0x1
WINDOW = 0x4
PRESET = 0x8
START = 0x3
PRESET_NOW = 0x6
BOTH_PAIRS = 0x10

# The ring phase is an integral of a rate that changes only at the pulse and strobe
# breakpoints, so these runs take a step ceiling far above the model bench's 3 ps. It stays
# under half a ring cycle at 4 GHz, because the edges are read from the phase between points.
MAX_STEP = 100e-12

# Window shift of the short cases and the length of a quarter cold start at each shift. At
# shift 3 the band search counts over 32 cycles, one count being about one band step, so
# 25/4 finds its fallback and quarter codes in the same band there and is run at shift 2.
SHORT_WINDOWS = 3
QUARTER_CYCLES = {2: 7800, 3: 4200}


def localparam(text, name):
    """Value of one decimal localparam in SystemVerilog text, sized (10'd13) or not."""
    found = re.findall(rf"^\s*localparam\b[^;=]*\b{name}\s*=([^;]*);", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of localparam {name} found, 1 expected")
    match = re.fullmatch(r"\s*(?:(\d+)\s*'[dD]\s*)?(\d+)\s*", found[0])
    if match is None:
        raise ValueError(f"localparam {name} = {found[0].strip()} is not a decimal number")
    width, value = match.groups()
    if width is not None and int(value) >= 2**int(width):
        raise ValueError(f"localparam {name} = {found[0].strip()} overflows its width")
    return int(value)


# The sequencer starts injection this many LSB above the code that its search found
SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "seq.sv"
START_OFFSET = localparam(SEQUENCER.read_text(), "START_OFFSET")

# Output and lock rules
MIN_PULSE = 0.40
LOCK_PPM = 20.0
LOCK_WINDOW = 40

# Injection forms, as the pairs (A, B) that a pulse reaches
ROUTED = "one pair a pulse"
BOTH = "both pairs"
ALONE = "pair A alone"

# Supply sensitivity (%/%) that moves the ring beyond the quarter lock range on a 1 % step
SUPPLY_LOSS_GAIN = 2.5

# Routing needs two agreeing snapshots after the one that seeds the prediction, so a quarter
# injection starts with at least three pulses on both pairs.
CAPTURE_PULSES = 3


def scaled_table(table, scale):
    """The table with the ring's frequency scaled at every code."""
    result = copy.deepcopy(table)
    result["f0"] = table["f0"] * scale
    return result


def ring_hz(table, band, fine):
    offset = fine - table["fine"]
    return table["f0"] * (1 + table["fine_gain"] * offset + table["fine_curve"] * offset**2) \
        / (1 + table["band_period"] * (band - table["band"]))


def codes_for(table, target):
    """Band and fine code of the model nearest a target, the fine code kept near mid range."""
    best = None
    for band in range(2**deck.BAND_BITS):
        low, high = 0, FINE_TOP
        while high - low > 1:
            middle = (low + high) // 2
            if ring_hz(table, band, middle) < target:
                low = middle
            else:
                high = middle
        code = low if abs(ring_hz(table, band, low) - target) \
            <= abs(ring_hz(table, band, high) - target) else high
        if abs(ring_hz(table, band, code) / target - 1) > 2e-4:
            continue
        if best is None or abs(code - MIDDLE) < abs(best[1] - MIDDLE):
            best = (band, code)
    if best is None:
        raise ValueError(f"the model reaches no code for {target / 1e9:.3f} GHz")
    return best


def edge_time(cycle):
    return deck.START + cycle * PERIOD


def writes_for(items, first=4, spacing=2):
    """Register writes on every second reference edge from the first given."""
    return [(edge_time(first + spacing * n), address, data)
            for n, (address, data) in enumerate(items)]


def half_edges(time_points, phase):
    """Output edges from the ring phase: rising at whole cycles, falling at half cycles."""
    time_points = np.asarray(time_points, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if phase.size < 2 or np.any(np.diff(phase) <= 0):
        raise ValueError("the ring phase does not rise at every time point")
    halves = np.arange(math.ceil(2 * phase[0]), math.floor(2 * phase[-1]) + 1)
    times = np.interp(halves / 2, phase, time_points)
    return times, halves % 2 == 0


def intervals(time_points, level):
    """Start and end times of the stretches where a boolean waveform is true."""
    level = np.asarray(level, dtype=bool)
    change = np.flatnonzero(level[1:] != level[:-1]) + 1
    bounds = np.concatenate(([0], change, [level.size]))
    spans = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if level[begin]:
            spans.append((time_points[begin],
                          time_points[end] if end < level.size else math.inf))
    return spans


def output_pulses(edge_times, rising, spans):
    """Pulse widths on the output of a glitch-free mux that passes the ring in spans.

    The mux starts at the first rising edge inside a span and ends at the first falling edge
    after it. Returns widths of the high and low pulses, in order.
    """
    widths = []
    for begin, end in spans:
        inside = np.flatnonzero((edge_times > begin) & (edge_times <= end))
        first = next((i for i in inside if rising[i]), None)
        if first is None:
            continue
        after = np.flatnonzero((edge_times > end) & ~rising)
        last = after[0] if after.size else inside[-1]
        chosen = edge_times[first:last + 1]
        widths += list(np.diff(chosen))
    return np.asarray(widths)


def settled(values, tolerance=1e-6):
    """Whole-number levels, each point caught on a bridge ramp given the level before it.

    Two bits ramping together can pass through a whole number, so a level counts only once it
    has held for two time points.
    """
    values = np.asarray(values, dtype=float)
    whole = np.round(values)
    good = np.abs(values - whole) < tolerance
    good[1:] &= np.abs(np.diff(values)) < tolerance
    good[0] = True
    index = np.maximum.accumulate(np.where(good, np.arange(values.size), 0))
    return whole[index]


def unpack(codes, flags):
    """Band, fine and flag waveforms from the packed probes of a ctrl run."""
    codes = settled(codes)
    waves = {"v(band)": np.floor(codes / 1024), "v(fine)": codes % 1024}
    waves.update({f"v({name})": level
                  for name, level in deck.unpack_flags(settled(flags)).items()})
    return waves


def crossing_at(phase):
    """Quarter crossing (0 to 3) nearest a ring phase in cycles."""
    return int(math.floor((phase % 1.0) * 4 + 0.5)) % 4


class Record:
    """Checks of one case, kept as passes and listed misses."""

    def __init__(self, name):
        self.name = name
        self.passed = 0
        self.missed = []

    def check(self, condition, text):
        if condition:
            self.passed += 1
        else:
            self.missed.append(text)
            print(f"  FAIL {self.name}: {text}", flush=True)
        return condition


class Waves:
    """A finished ctrl run, read at reference edges."""

    def __init__(self, data, ring, ref_edges):
        self.data = data
        self.time = data["time"]
        self.ring = ring
        self.ref_edges = ref_edges
        self.stop = self.time[-1]

    def at(self, probe, when):
        return np.interp(when, self.time, self.data[probe])

    def flag(self, probe, when):
        return self.at(probe, when) > 0.5

    def code(self, name, when):
        return int(round(float(self.at(f"v({name})", when))))

    def select(self):
        """Boolean out_sel == 01 at every time point."""
        return (self.data["v(sel0)"] > 0.5) & (self.data["v(sel1)"] < 0.5)

    def rises(self, probe, threshold=0.5):
        level = self.data[probe] > threshold
        index = np.flatnonzero(level[1:] & ~level[:-1]) + 1
        return self.time[index]

    def falls(self, probe, threshold=0.5):
        level = self.data[probe] > threshold
        index = np.flatnonzero(~level[1:] & level[:-1]) + 1
        return self.time[index]


def frequency_error(waves, ratio, window=LOCK_WINDOW):
    """Ring frequency error against ratio/4 over the last whole window, in ppm."""
    start = waves.ref_edges[-(window + 2)]
    return measure.freq_error_ppm(waves.ring, waves.ref_edges, ratio, 4, window, start)


def min_pulse(waves, ratio):
    """Narrowest output pulse as a share of the output period, and the pulse count."""
    edge_times, rising = half_edges(waves.time, waves.data["v(ph)"])
    widths = output_pulses(edge_times, rising, intervals(waves.time, waves.select()))
    if widths.size == 0:
        return math.inf, 0
    return float(widths.min() * ratio / 4 * deck.REF_HZ), int(widths.size)


def run_case(sim, case, library=None, max_step=MAX_STEP):
    """Run one case's deck and return its waveforms."""
    table = case["table"]
    run = {"name": case["name"], "logic": "ctrl", "cycles": case["cycles"],
           "phase0": case.get("phase0", 0.0), "writes": case["writes"],
           "output_select": True, "max_step": max_step, "raw": True}
    if library is not None:
        run["library"] = library
    for key in ("gaps", "supply", "drift", "step", "offsets", "sampler_pairs"):
        if case.get(key) is not None:
            run[key] = case[key]
    ring, ref_edges, data = deck.run_loop(sim, table, run)
    return case_waves(data, ring, ref_edges, case.get("gaps"))


def read_case(folder, case):
    """Waveforms of a case run that has already finished in its folder."""
    probes = ["v(ph)", "v(codes)", "v(flags)"]
    stop = deck.START + case["cycles"] * PERIOD
    data = deck.read_raw(Path(folder) / f"{case['name']}.raw", probes, stop)
    ring = deck.ring_edges(data["time"], data["v(ph)"])
    ref_edges = deck.START + PERIOD * np.arange(int(case["cycles"]))
    return case_waves(data, ring, ref_edges, case.get("gaps"))


def case_waves(data, ring, ref_edges, gaps):
    """Unpack the probes and leave the missing reference edges out."""
    data.update(unpack(data["v(codes)"], data["v(flags)"]))
    missing = set()
    for first, count in gaps or []:
        missing.update(range(first, first + count))
    keep = [n for n in range(ref_edges.size) if n not in missing]
    return Waves(data, ring, ref_edges[keep])


def timed_case(sim, case, library=None, max_step=MAX_STEP):
    """Run one case and its checks; returns its record, ngspice seconds and whether it ran."""
    record = Record(case["name"])
    print(f"case {case['name']}: {case['about']}", flush=True)
    begin = time.time()
    try:
        waves = run_case(sim, case, library, max_step)
    except (RuntimeError, ValueError) as error:
        record.check(False, f"run failed: {error}")
        return record, time.time() - begin, False
    seconds = sim.seconds.get(case["name"], time.time() - begin)
    try:
        case["check"](waves, record)
    except (RuntimeError, ValueError, IndexError) as error:
        record.check(False, f"measure failed: {error}")
    print(f"  {case['name']}: {record.passed} passed, {len(record.missed)} failed, "
          f"{seconds:.0f} s for {case['cycles']} cycles", flush=True)

    # Drop the waveforms of a clean case
    if not record.missed:
        (Path(sim.folder) / f"{case['name']}.raw").unlink(missing_ok=True)
    return record, seconds, True


# Case helpers

def cycle_of(when):
    return int(math.floor((when - deck.START) / PERIOD + 0.5))


def scaled_response(table, scale, keys=("response_a", "response_ab")):
    """The table with the phase response of the injections named scaled."""
    result = copy.deepcopy(table)
    for key in keys:
        series = result[key]
        series["c0"] *= scale
        series["cos"] = [value * scale for value in series["cos"]]
        series["sin"] = [value * scale for value in series["sin"]]
    return result


def decision_time(table, cycle):
    return edge_time(cycle) + table["timing"]["pulse_centre"] + table["timing"]["decision"]


# A preset written on edge k changes the band after edge k + 1, the fine code after k + 2 and
# the injection gate after k + 6, each about 12 ps after its edge through the bridges.
PRESET_BAND_EDGES = 1
PRESET_FINE_EDGES = 2
PRESET_GATE_EDGES = 6
BRIDGE_DELAY = 12e-12


def preset_phase0(table, write_cycle, band, fine, target):
    """Ring phase at t = 0 that puts the first gated decision of a preset at target cycles."""
    band_at = edge_time(write_cycle + PRESET_BAND_EDGES) + BRIDGE_DELAY
    fine_at = edge_time(write_cycle + PRESET_FINE_EDGES) + BRIDGE_DELAY
    decision = decision_time(table, write_cycle + PRESET_GATE_EDGES)
    phase = ring_hz(table, 32, MIDDLE) * band_at \
        + ring_hz(table, band, MIDDLE) * (fine_at - band_at) \
        + ring_hz(table, band, fine) * (decision - fine_at)
    return (target - phase) % 1.0


def first_gated(waves, table):
    """Reference cycle and ring phase of the first decision with the gate high."""
    cycles = np.arange(waves.ref_edges.size)
    decisions = decision_time(table, cycles)
    gated = np.flatnonzero(waves.flag("v(gate)", decisions))
    if gated.size == 0:
        raise ValueError("the gate never rose")
    first = int(gated[0])
    return first, float(waves.at("v(ph)", decisions[first]))


def ring_rate(waves, begin, end):
    """Mean ring frequency between two times, from the phase."""
    return float((waves.at("v(ph)", end) - waves.at("v(ph)", begin)) / (end - begin))


def check_no_runt(waves, record, ratio):
    share, count = min_pulse(waves, ratio)
    record.check(count > 0 and share >= MIN_PULSE,
                 f"narrowest output pulse {share:.1%} of the period over {count} pulses")


def check_releases(waves, record, expected=1, preset=False):
    """Release count, every release in lock (after the first when the codes are preset)."""
    rises = waves.rises("v(sel0)")
    record.check(len(rises) == expected, f"{len(rises)} releases, {expected} expected")
    judged = rises[1:] if preset else rises
    early = [cycle_of(when) for when in judged if not waves.flag("v(locked)", when + 0.5e-9)]
    record.check(not early, f"released without lock at cycles {early}")
    record.check(not np.any(waves.data["v(sel1)"] > 0.5), "out_sel[1] set")


def check_stop_after_loss(waves, record, origin, what):
    """The output stops within four reference cycles of the first lock loss after origin.

    Returns whether lock was lost at all.
    """
    falls = [when for when in waves.falls("v(locked)") if when > edge_time(origin)]
    if not falls:
        return False
    stops = [when for when in waves.falls("v(sel0)") if when > falls[0]]
    delay = (stops[0] - falls[0]) / PERIOD if stops else math.inf
    print(f"  {record.name}: lock dropped {cycle_of(falls[0]) - origin} cycles after the "
          f"{what}, output stopped {delay:.1f} cycles later", flush=True)
    record.check(delay <= 4, f"output stopped {delay:.1f} cycles after the loss")
    return True


def check_lock(waves, record, table, ratio, form=None):
    """Released in lock at the end, the routing form over the last window, frequency within
    the lock limit."""
    end = waves.stop
    form = (ROUTED if ratio % 2 else ALONE) if form is None else form
    record.check(waves.flag("v(sel0)", end) and waves.flag("v(locked)", end),
                 "not released in lock at the end")
    last = cycle_of(waves.ref_edges[-1])
    check_form(waves, record, table, form, last + 1 - LOCK_WINDOW, last + 1, "last window")
    record.check(not waves.flag("v(cal_failed)", end), "cal_failed set")
    error = frequency_error(waves, ratio)
    print(f"  {record.name}: ring {error:+.2f} ppm against {ratio}/4 over the last "
          f"{LOCK_WINDOW} cycles (model)", flush=True)
    record.check(abs(error) <= LOCK_PPM, f"ring {error:+.2f} ppm against {ratio}/4")


def check_never(waves, record, probe, what):
    record.check(not np.any(waves.data[probe] > 0.5), what)


def pulses(waves, table):
    """The pairs that every gated pulse reached and the crossing read at its decision.

    Returns the reference cycles of the gated pulses, the pairs (en0, en3) at each pulse's
    centre, whether they held over the whole pulse, and the crossing.
    """
    centre = waves.ref_edges + table["timing"]["pulse_centre"]
    half = deck.pulse_width(table) / 2 + deck.PULSE_EDGE
    decision = centre + table["timing"]["decision"]
    inside = decision < waves.stop
    centre, decision = centre[inside], decision[inside]
    gated = waves.flag("v(gate)", centre)
    centre, decision = centre[gated], decision[gated]
    pairs = np.stack([waves.flag("v(en0)", centre), waves.flag("v(en3)", centre)], axis=1)
    held = np.ones(centre.size, dtype=bool)
    for offset in (-half, half):
        held &= np.all(np.stack([waves.flag("v(en0)", centre + offset),
                                 waves.flag("v(en3)", centre + offset)], axis=1) == pairs,
                       axis=1)
    crossings = np.asarray([crossing_at(phase) for phase in waves.at("v(ph)", decision)],
                           dtype=int)
    cycles = np.asarray([cycle_of(when) for when in centre], dtype=int)
    return cycles, pairs, held, crossings


def pair_names(pairs):
    return ["AB" if a and b else "A" if a else "B" if b else "none" for a, b in pairs]


def form_misses(pairs, crossings, form):
    """Indices of the pulses that break a routing form.

    One pair a pulse must alternate and reach the pair of the crossing met (A for 0 and 2, B
    for 1 and 3).
    """
    a, b = pairs[:, 0], pairs[:, 1]
    if form == BOTH:
        return np.flatnonzero(~(a & b))
    if form == ALONE:
        return np.flatnonzero(~(a & ~b))
    single = a != b
    named = b == (crossings % 2 == 1)
    alternating = np.concatenate(([True], np.any(pairs[1:] != pairs[:-1], axis=1)))
    return np.flatnonzero(~(single & named & alternating))


def check_form(waves, record, table, form, begin, end, what):
    """Every gated pulse from cycle begin to end in one routing form."""
    cycles, pairs, _, crossings = pulses(waves, table)
    inside = (cycles >= begin) & (cycles < end)
    misses = form_misses(pairs[inside], crossings[inside], form)
    names = pair_names(pairs[inside])
    listed = ", ".join(f"{cycles[inside][n]} {names[n]} at {crossings[inside][n]}"
                       for n in misses[:4])
    record.check(inside.sum() > 0 and misses.size == 0,
                 f"{what}: {misses.size} of {inside.sum()} pulses not {form} ({listed})")


def check_enable_edges(waves, record, table):
    """en0 and en3 change only while ref is low, and every pulse meets one steady pair set.

    The reference is high for the first half of each of its cycles and low through gaps. Each
    change is read at the first time point of the new level, which is no earlier than the
    change itself. en0 rises at reset in every run, so a run without a change has lost its
    probe.
    """
    changes = np.sort(np.concatenate([waves.rises(probe) for probe in ("v(en0)", "v(en3)")]
                                     + [waves.falls(probe) for probe in ("v(en0)", "v(en3)")]))
    last = np.searchsorted(waves.ref_edges, changes, side="right") - 1
    high = (last >= 0) & (changes - waves.ref_edges[np.maximum(last, 0)] < PERIOD / 2)
    late = [f"{when * 1e9:.3f} ns" for when in changes[high][:4]]
    record.check(changes.size > 0 and not np.any(high),
                 f"{np.count_nonzero(high)} of {changes.size} enable changes with ref high "
                 f"({', '.join(late)})")
    cycles, _, held, _ = pulses(waves, table)
    record.check(bool(np.all(held)), f"enables changed inside the pulses of cycles "
                                     f"{[int(cycle) for cycle in cycles[~held][:4]]}")


def check_capture_routes(waves, record, table, both=False):
    """Capture on both pairs from the first gated pulse, then one pair a pulse to the end."""
    cycles, pairs, _, crossings = pulses(waves, table)
    names = pair_names(pairs)
    leading = next((n for n, name in enumerate(names) if name != "AB"), len(names))
    print(f"  {record.name}: {leading} pulses on both pairs from cycle {cycles[0]}, then "
          f"{' '.join(names[leading:leading + 8])}", flush=True)
    if both:
        last = min(leading, len(names) - 1)
        record.check(leading == len(names),
                     f"pulse of cycle {cycles[last]} on {names[last]}, not on both pairs")
        return
    record.check(CAPTURE_PULSES <= leading < len(names),
                 f"{leading} of {len(names)} pulses on both pairs before the routing began")
    if leading < len(names):
        misses = form_misses(pairs[leading:], crossings[leading:], ROUTED)
        first = [f"{cycles[leading + n]} {names[leading + n]} at {crossings[leading + n]}"
                 for n in misses[:4]]
        record.check(misses.size == 0, f"{misses.size} pulses not {ROUTED} after the routing "
                                       f"began ({', '.join(first)})")


def fallback_lock(waves):
    """Time at which the fallback lock first held, or None.

    Pair B is never enabled in fallback, where in quarter lock it is on every other cycle.
    """
    for when in waves.rises("v(locked)"):
        if not np.any(waves.flag("v(en3)", when - PERIOD * np.arange(4))):
            return when
    return None


def fallback_band(waves):
    """Band in use when the fallback lock first held, or None."""
    when = fallback_lock(waves)
    return None if when is None else waves.code("band", when)


def searches(waves):
    """The search before every rise of the gate, from the gate's fall before it or the start.

    Each gives the rise, the band that injection began in, how many bands the span met, whether
    the fine code met both its ends there, and whether the output stayed stopped throughout.
    """
    found = []
    for rise in waves.rises("v(gate)"):
        begin = max([0.0] + [when for when in waves.falls("v(gate)") if when < rise])
        inside = (waves.time > begin) & (waves.time < rise)
        fine = waves.data["v(fine)"][inside]
        found.append({"at": rise, "band": waves.code("band", rise),
                      "bands": int(np.unique(waves.data["v(band)"][inside]).size),
                      "fine_ends": bool(np.any(fine == 0) and np.any(fine == FINE_TOP)),
                      "stopped": not np.any(waves.select()[inside])})
    return found


def fine_span(table, band):
    """Lowest and highest ring frequency of the model over a band's fine range."""
    frequencies = ring_hz(table, band, np.arange(FINE_TOP + 1))
    return float(frequencies.min()), float(frequencies.max())


def check_own_search(record, table, search, ratio, what):
    """A band and fine search of its own with the output stopped, ending in a band whose fine
    range covers the ratio's target in the measured table."""
    if not record.check(search is not None, f"no {what} search"):
        return
    band = search["band"]
    low, high = fine_span(table, band)
    target = ratio / 4 * deck.REF_HZ
    print(f"  {record.name}: {what} search for {ratio}/4 at cycle {cycle_of(search['at'])} "
          f"met {search['bands']} bands and chose band {band}, fine range {low / 1e9:.4f} to "
          f"{high / 1e9:.4f} GHz (model)", flush=True)
    record.check(search["bands"] >= deck.BAND_BITS and search["fine_ends"],
                 f"{what} search met {search['bands']} bands and "
                 f"{'both' if search['fine_ends'] else 'not both'} fine ends")
    record.check(search["stopped"], f"output released during the {what} search")
    record.check(low < target < high,
                 f"{what} band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, "
                 f"{ratio}/4 is {target / 1e9:.4f} GHz")


def hold_codes(waves, gap):
    """Fine codes behind the held code of a reference loss from cycle gap on, in a fallback
    lock after a quarter failure.

    Returns the codes that the fallback and quarter searches found (the code on entry to each
    injection less the sequencer's start offset), the tracked code that the sequencer records
    at the relock, the tracked code at the loss and the held code. The sequencer records the
    code that the tracker set on the edge where locked rose.
    """
    failed = waves.rises("v(quarter_failed)")
    gates = waves.rises("v(gate)")
    last = edge_time(gap - 1)
    relock = [when for when in waves.rises("v(locked)") if failed.size and when > failed[0]]
    lost = [when for when in waves.rises("v(ref_lost)") if when > last]
    if not failed.size or gates.size < 2 or not relock or not lost:
        raise ValueError(f"{failed.size} quarter failures, {gates.size} gate rises, "
                         f"{len(relock)} relocks and {len(lost)} losses")
    return {"search": waves.code("fine", gates[0] - PERIOD / 2) - START_OFFSET,
            "quarter_search": waves.code("fine", gates[1] - PERIOD / 2) - START_OFFSET,
            "relock": waves.code("fine", relock[0] + PERIOD / 2),
            "loss": waves.code("fine", last + PERIOD / 2),
            "held": waves.code("fine", lost[0] + 1e-9),
            "lost_at": lost[0]}


# Cases

def preset_writes(ratio, codes, window, control=PRESET_NOW):
    band, fine = codes
    return writes_for([(RATIO, ratio), (WINDOW, window), (PRESET, (band << 10) | fine),
                       (CONTROL, control)])


def preset_cycle(writes):
    return cycle_of(writes[-1][0])


def capture_case(table, point):
    ratio = 29
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, 3)
    target = point / 4 + 0.06
    phase0 = preset_phase0(table, preset_cycle(writes), *codes, target)

    def check(waves, record):
        cycle, phase = first_gated(waves, table)
        print(f"  {record.name}: first gated decision at cycle {cycle}, ring phase "
              f"{phase % 1:.3f}", flush=True)
        record.check(crossing_at(phase) == point,
                     f"injection began at crossing {crossing_at(phase)}")
        check_capture_routes(waves, record, table)
        check_lock(waves, record, table, ratio)
        check_releases(waves, record, preset=True)
        check_never(waves, record, "v(quarter_failed)", "quarter_failed set")
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": f"capture_{point}", "table": table, "cycles": 450, "writes": writes,
            "phase0": phase0, "check": check,
            "about": f"preset at 29/4, injection begins at crossing {point}"}


def quarter_case(table, ratio, phase0, windows=SHORT_WINDOWS):
    writes = writes_for([(RATIO, ratio), (WINDOW, windows), (CONTROL, START)])

    def check(waves, record):
        check_lock(waves, record, table, ratio)
        check_releases(waves, record)
        fallback = fallback_band(waves)
        quarter = waves.code("band", waves.stop)
        print(f"  {record.name}: fallback band {fallback}, quarter band {quarter}, fine "
              f"{waves.code('fine', waves.stop)}", flush=True)

        # each ratio searched on its own, the last search before the fallback lock and the
        # first after it
        lock = fallback_lock(waves)
        if record.check(lock is not None, "no fallback lock"):
            found = searches(waves)
            before = [search for search in found if search["at"] < lock]
            after = [search for search in found if search["at"] > lock]
            check_own_search(record, table, before[-1] if before else None, ratio - 1,
                             "fallback")
            check_own_search(record, table, after[0] if after else None, ratio, "quarter")
        check_never(waves, record, "v(quarter_failed)", "quarter_failed set")
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": f"cold_{ratio}", "table": table, "cycles": QUARTER_CYCLES[windows],
            "writes": writes, "phase0": phase0, "check": check,
            "about": f"cold start to {ratio}/4, window_shift {windows}"}


def quarter_failure_case(table, phase0=0.3, name="quarter_failure", told_apart=True):
    """Quarter failure, return to the fallback and a reference loss there.

    With told_apart False, a run whose two searches end on one fine code prints that it cannot
    tell the pulls apart instead of failing, since no held code could then show which pull the
    sequencer used.
    """
    ratio = 29

    # Sampler 2 reads pair 4. The two agree at A's crossings (0 and 2) and differ at B's, so a
    # ring that follows the quarter ratio decodes at most every other snapshot, no two
    # successive snapshots agree and the quarter attempt fails, while the fallback lock decodes
    # at either of A's crossings.
    # Samplers 2 and 4 stuck high left crossing 2 alone readable, and the fallback relock at
    # crossing 0 of the tt table (phase response in two runs) then never held.
    # An offset inside the swing leaves the edge of each B window readable, and a ring that
    # meets its crossings early there can agree three times and take one pair a pulse.
    # Taking out the quarter injection alone no longer fails quarter lock, because the free
    # ring follows the prediction long enough for the routed pulses on one pair to hold it.
    sampler_pairs = [0, 1, 4, 3, 4, 5]
    writes = writes_for([(RATIO, ratio), (WINDOW, SHORT_WINDOWS), (CONTROL, START)])
    fallback_hz = (ratio - 1) / 4 * deck.REF_HZ

    # The reference stops for good in the fallback lock, after the last edge that the lock
    # checks read, and the run ends in the holdover.
    gap, hold = 5300, 30

    def check(waves, record):
        end = waves.stop
        record.check(waves.flag("v(quarter_failed)", end), "quarter_failed not set")
        check_lock(waves, record, table, ratio - 1)
        check_releases(waves, record)
        fallback = fallback_band(waves)
        record.check(fallback == waves.code("band", end),
                     f"band {waves.code('band', end)} at the end, fallback band {fallback}")
        failed = waves.rises("v(quarter_failed)")
        gates = waves.rises("v(gate)")
        if failed.size and gates.size >= 2:
            check_form(waves, record, table, BOTH, cycle_of(gates[1]), cycle_of(failed[0]),
                       "quarter attempt")
            check_form(waves, record, table, ALONE, cycle_of(failed[0]) + 1, cycle_of(end) + 1,
                       "after the quarter failure")
        record.check(failed.size == 1 and gates.size == 3,
                     f"{failed.size} quarter failures and {gates.size} gate rises, 1 and 3 "
                     "expected")
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio - 1)

        # reference loss in the fallback lock
        before = waves.time < edge_time(gap)
        record.check(not np.any(waves.data["v(ref_lost)"][before] > 0.5),
                     "reference loss flagged before the gap")
        codes = hold_codes(waves, gap)
        pull = codes["relock"] - codes["search"]
        expected = codes["loss"] - pull
        quarter = codes["loss"] - (codes["relock"] - codes["quarter_search"])
        band = waves.code("band", end)
        print(f"  {record.name}: held fine {codes['held']} from tracked {codes['loss']} "
              f"(step {codes['held'] - codes['loss']:+d}), pull {pull:+d} from tracked "
              f"{codes['relock']} at the relock and fallback search code {codes['search']}, "
              f"{expected} expected", flush=True)
        print(f"  {record.name}: quarter search code {codes['quarter_search']} would hold "
              f"{quarter}, {ring_hz(table, band, quarter) / fallback_hz - 1:+.3%} off 28/4 "
              "(model)", flush=True)
        if told_apart:
            record.check(quarter != expected,
                         f"the quarter search code holds {quarter} as well, so the pulls are not "
                         "told apart")
        elif quarter == expected:
            print(f"  {record.name}: the quarter search code holds {quarter} as well, so this "
                  "run cannot tell the pulls apart", flush=True)
        record.check(codes["held"] == expected,
                     f"held fine {codes['held']}, {expected} expected from the fallback pull "
                     f"{pull:+d}")
        rate = ring_rate(waves, codes["lost_at"] + 2e-9, end - 1e-9)
        error = rate / fallback_hz - 1
        print(f"  {record.name}: holdover frequency error {error:+.3%} (model)", flush=True)
        record.check(abs(error) <= 1.5e-3, f"holdover off by {error:+.3%}")

    return {"name": name, "table": table, "cycles": gap + hold, "writes": writes,
            "phase0": phase0, "sampler_pairs": sampler_pairs, "gaps": [(gap, hold)],
            "check": check,
            "about": f"cold start to 29/4 at ring phase {phase0} with sampler 2 on pair 4, "
                     "return to 28/4, then the reference lost"}


def reference_loss_case(table):
    ratio = 29
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, SHORT_WINDOWS)
    gap, missing = 500, 40
    div_period = 8 / (ratio / 4 * deck.REF_HZ)

    def check(waves, record):
        last = edge_time(gap - 1)
        back = edge_time(gap + missing)
        record.check(waves.flag("v(locked)", last) and waves.flag("v(sel0)", last),
                     "not released in lock before the loss")
        lost = [when for when in waves.rises("v(ref_lost)") if last < when < back]
        record.check(bool(lost), "loss not flagged")
        falls = [when for when in waves.falls("v(gate)") if when > last]
        delay = (falls[0] - last) / div_period if falls else math.inf
        print(f"  {record.name}: injection off {delay:.1f} div_clk cycles after the last "
              "reference edge", flush=True)
        record.check(falls and falls[0] < back and delay <= 10.5,
                     f"injection off {delay:.1f} div_clk cycles after the last edge")
        inside = (waves.time > last + PERIOD) & (waves.time < back)
        record.check(bool(np.all(waves.select()[inside])), "output stopped in holdover")
        if falls and falls[0] < back - 4e-9:
            rate = ring_rate(waves, falls[0] + 2e-9, back - 1e-9)
            error = rate / (ratio / 4 * deck.REF_HZ) - 1
            print(f"  {record.name}: holdover frequency error {error:+.3%} (model)",
                  flush=True)
            record.check(abs(error) <= 1.5e-3, f"holdover off by {error:+.3%}")
        rises = [when for when in waves.rises("v(gate)") if when > back]
        stops = [when for when in waves.falls("v(sel0)") if when > last]
        record.check(bool(rises) and bool(stops) and stops[0] < rises[0] - 1e-9,
                     "injection back before the output stopped")
        record.check(not waves.flag("v(ref_lost)", waves.stop), "loss still flagged")
        check_lock(waves, record, table, ratio)
        check_releases(waves, record, expected=2, preset=True)
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": "reference_loss", "table": table, "cycles": 2500, "writes": writes,
            "phase0": 0.0, "gaps": [(gap, missing)], "check": check,
            "about": "preset at 29/4, reference gone for 40 cycles, then back"}


def short_gap_case(table):
    ratio = 32
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, 2)
    gap = 500

    # Aim the first pulse just after A's rising crossing. A ring met nearer B's crossing moves
    # its decoded crossing while A pulls it in, and that miss costs the first 256-cycle lock
    # window, so the next one would end after the gap.
    phase0 = preset_phase0(table, preset_cycle(writes), *codes, 0.06)

    # refmon flags a loss after six div_clk samples without a change, which at 8 is six
    # reference cycles, so five missing cycles stay one short of it.
    missing = 5

    def check(waves, record):
        cycle, phase = first_gated(waves, table)
        print(f"  {record.name}: first gated decision at cycle {cycle}, ring phase "
              f"{phase % 1:.3f}", flush=True)
        record.check(crossing_at(phase) == 0, f"injection began at crossing {crossing_at(phase)}")
        record.check(waves.flag("v(locked)", edge_time(gap - 1)), "not locked before the gap")
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        after = (waves.time > edge_time(gap - 1)) & (waves.time < edge_time(gap + missing + 20))
        record.check(bool(np.all(waves.data["v(gate)"][after] > 0.5)),
                     "the gate fell in or after the gap (codes held)")

        # The lock window across the gap counts five short, so lock drops at its end and the
        # sequence starts again, which the reference loss and supply cases follow to relock.
        check_stop_after_loss(waves, record, gap, "gap")
        check_releases(waves, record, preset=True)
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": "short_gap", "table": table, "cycles": 750, "writes": writes,
            "phase0": phase0, "gaps": [(gap, missing)], "check": check,
            "about": "preset at 8, injection begins at crossing 0, reference gone for 5 cycles"}


def slow_ring_case(table):
    ratio = 24
    scale = 1.6e9 / ring_hz(table, 32, MIDDLE)
    slow = scaled_table(table, scale)

    # This is the bench's one cold start on the product windows (window_shift 0). An integer
    # ratio is the cheapest there, about 13,500 cycles, where a quarter ratio searches twice.
    # Each band move of the bracket check adds two 256-cycle counts, and one move put the
    # release beyond 13,700 cycles, so the run leaves room for three.
    writes = writes_for([(RATIO, ratio), (CONTROL, START)])

    def check(waves, record):
        gate = waves.rises("v(gate)")
        end = gate[0] if gate.size else waves.stop
        times = np.arange(deck.START + 20 * PERIOD, end - 20 * PERIOD, 20 * PERIOD)
        rates = [ring_rate(waves, begin, begin + 20 * PERIOD) for begin in times]
        lowest = min(rates) if rates else math.inf
        print(f"  {record.name}: slowest ring in the search {lowest / 1e9:.3f} GHz (model)",
              flush=True)
        record.check(lowest <= 1.65e9, f"search never met 1.6 GHz ({lowest / 1e9:.3f} GHz)")
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        check_lock(waves, record, table, ratio)
        check_releases(waves, record)
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": "slow_ring", "table": slow, "cycles": 15500, "writes": writes,
            "phase0": 0.5, "check": check,
            "about": f"cold start to 24/4 on the product windows, ring scaled by {scale:.3f}"}


def supply_step_case(table, gain=None):
    """A 1 % supply step in quarter lock, at the measured supply sensitivity or at a given one.

    Lock may hold through the step at the measured sensitivity, or end in the lost-lock exit,
    and both are correct. A sensitivity given above the lock range must end in the exit.
    """
    ratio = 29
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, SHORT_WINDOWS)
    step = 500
    at = edge_time(step) + 0.5 * PERIOD
    vdd = table["vdd"]
    stepped = table if gain is None else dict(table, supply_gain=gain, supply_share=1.0)

    def check(waves, record):
        record.check(waves.flag("v(locked)", at), "not locked before the step")
        lost = check_stop_after_loss(waves, record, step, "step")
        if gain is not None:
            record.check(lost, "lock not lost after the step")
        if not lost:
            print(f"  {record.name}: lock held through the step", flush=True)
            after = waves.time > at
            record.check(bool(np.all(waves.select()[after])), "output stopped after the step")
        failed = waves.flag("v(quarter_failed)", waves.stop)
        check_lock(waves, record, table, ratio - 1 if failed else ratio)
        check_releases(waves, record, expected=2 if lost else 1, preset=True)
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    sensitivity = stepped["supply_gain"]
    return {"name": "supply_step" if gain is None else "supply_step_loss", "table": stepped,
            "cycles": 4700, "writes": writes,
            "phase0": 0.0, "supply": [(0.0, vdd), (at, vdd), (at + 1e-9, 1.01 * vdd)],
            "check": check,
            "about": f"preset at 29/4, supply up 1 % in lock at {sensitivity:.2f} %/%"}


def slipping_case(table):
    ratio = 29
    weak = scaled_response(table, 0.02)
    codes = codes_for(weak, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, 3, control=PRESET_NOW & ~0x2)
    drift = 3e-3

    def check(waves, record):
        check_never(waves, record, "v(locked)", "lock reported")
        begin = waves.ref_edges[-201]
        error = ring_rate(waves, begin, waves.stop) / (ratio / 4 * deck.REF_HZ) - 1
        print(f"  {record.name}: ring {error:+.3%} off 29/4 (model)", flush=True)
        record.check(abs(error) >= 1e-3, f"ring does not slip ({error:+.3%})")
        check_never(waves, record, "v(cal_failed)", "cal_failed set")
        check_enable_edges(waves, record, table)

    return {"name": "slipping", "table": weak, "cycles": 900, "writes": writes,
            "phase0": 0.0, "drift": [(0.0, drift)], "check": check,
            "about": "preset at 29/4, tracking off, ring 0.3 % fast, injection at 2 %"}


def ratio_case(table):
    codes = codes_for(table, 8 * deck.REF_HZ)
    writes = writes_for([(RATIO, 23), (RATIO, 41), (WINDOW, 3),
                         (PRESET, (codes[0] << 10) | codes[1]), (CONTROL, PRESET_NOW)])

    def check(waves, record):
        check_never(waves, record, "v(en3)", "a quarter ratio was taken")
        check_lock(waves, record, table, 32)
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, 32)

    return {"name": "ratio_range", "table": table, "cycles": 450, "writes": writes,
            "phase0": 0.0, "check": check,
            "about": "ratios 23 and 41 written, then a preset at the ratio kept"}


def calibration_failure_case(table):
    slow = scaled_table(table, 0.3)
    writes = writes_for([(WINDOW, 3), (CONTROL, START)])

    def check(waves, record):
        record.check(waves.flag("v(cal_failed)", waves.stop), "cal_failed not set")
        check_never(waves, record, "v(sel0)", "output released")
        check_never(waves, record, "v(gate)", "injection enabled")
        check_never(waves, record, "v(locked)", "lock reported")
        check_enable_edges(waves, record, table)

    return {"name": "calibration_failure", "table": slow, "cycles": 600, "writes": writes,
            "phase0": 0.0, "check": check,
            "about": "cold start to 8 with the ring at 0.3 of its speed"}


def both_pairs_case(table):
    ratio = 29
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, SHORT_WINDOWS, control=PRESET_NOW | BOTH_PAIRS)
    phase0 = preset_phase0(table, preset_cycle(writes), *codes, 0.25 + 0.06)

    def check(waves, record):
        check_capture_routes(waves, record, table, both=True)
        check_lock(waves, record, table, ratio, form=BOTH)
        check_releases(waves, record, preset=True)
        check_never(waves, record, "v(quarter_failed)", "quarter_failed set")
        check_enable_edges(waves, record, table)
        check_no_runt(waves, record, ratio)

    return {"name": "both_pairs", "table": table, "cycles": 450, "writes": writes,
            "phase0": phase0, "check": check,
            "about": "preset at 29/4 with both_pairs set, injection begins at crossing 1"}


def broken_prediction_case(table):
    ratio = 29
    codes = codes_for(table, ratio / 4 * deck.REF_HZ)
    writes = preset_writes(ratio, codes, SHORT_WINDOWS)
    phase0 = preset_phase0(table, preset_cycle(writes), *codes, 0.5 + 0.06)

    # A reference step of a quarter ring cycle moves every later pulse to the next crossing.
    step = 400
    size = 1 / (ratio * deck.REF_HZ)

    def check(waves, record):
        record.check(waves.flag("v(locked)", edge_time(step - 1))
                     and waves.flag("v(sel0)", edge_time(step - 1)),
                     "not released in lock before the step")
        check_form(waves, record, table, ROUTED, step - LOCK_WINDOW, step, "before the step")
        cycles, pairs, _, crossings = pulses(waves, table)
        names = pair_names(pairs)
        broken = [n for n in range(1, cycles.size) if cycles[n] >= step
                  and cycles[n] == cycles[n - 1] + 1
                  and crossings[n] != (crossings[n - 1] + ratio) % 4]
        if record.check(bool(broken), "no snapshot after the step broke the prediction"):
            first = broken[0]
            print(f"  {record.name}: crossing {crossings[first]} at cycle {cycles[first]} "
                  f"after {crossings[first - 1]}, then "
                  f"{' '.join(names[first + 1:first + 8])}", flush=True)
            record.check(first + 1 < cycles.size and cycles[first + 1] == cycles[first] + 1
                         and names[first + 1] == "AB",
                         f"pulse after the broken prediction at cycle {cycles[first]} on "
                         f"{names[first + 1] if first + 1 < len(names) else 'none'}")
            record.check("B" not in names[first + 1:],
                         "pair B alone fired after the broken prediction")
        lost = check_stop_after_loss(waves, record, step, "step")
        record.check(lost, "lock not lost after the step")
        check_never(waves, record, "v(ref_lost)", "reference loss flagged")
        check_enable_edges(waves, record, table)

    return {"name": "broken_prediction", "table": table, "cycles": step + 30, "writes": writes,
            "phase0": phase0, "step": (step, size), "check": check,
            "about": "preset at 29/4, reference stepped a quarter ring cycle in lock"}


def all_cases(table):
    """Every case, the four short quarter captures first and then the longest first."""
    cases = [capture_case(table, point) for point in range(4)]
    cases += [slow_ring_case(table), quarter_case(table, 25, 0.1, windows=2),
              quarter_failure_case(table, told_apart=False),
              quarter_failure_case(table, 0.05, "quarter_failure_early"), supply_step_case(table),
              supply_step_case(table, gain=SUPPLY_LOSS_GAIN),
              quarter_case(table, 29, 0.6), quarter_case(table, 39, 0.35),
              reference_loss_case(table)]
    cases += [slipping_case(table), short_gap_case(table), ratio_case(table),
              calibration_failure_case(table), both_pairs_case(table),
              broken_prediction_case(table)]
    return cases
