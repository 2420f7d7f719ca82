"""Ring phase response to one injection pulse"""

import math

import numpy as np

import measure
from simulator import (BAND_BITS, FINE_BITS, BenchError, code_sources, controls, loads, read_run,
                       ring_ic, top_instance)

QUARTER = (0, 3)
FALLBACK = (0,)

# Crossing kinds, numbered as the logic numbers the crossing met: A rising, B rising, A falling,
# B falling. A is pair 0 (p0 - p6) and B is pair 3 (p3 - p9).
KINDS = (("v(xtop.xring.p0)", "v(xtop.xring.p6)", "rise"),
         ("v(xtop.xring.p3)", "v(xtop.xring.p9)", "rise"),
         ("v(xtop.xring.p0)", "v(xtop.xring.p6)", "fall"),
         ("v(xtop.xring.p3)", "v(xtop.xring.p9)", "fall"))
DECIDING_SAMPLER = ("v(samp0)", "v(samp3)", "v(samp0)", "v(samp3)")
PAIRS = [(f"v(xtop.xring.p{k})", f"v(xtop.xring.p{k + 6})") for k in range(6)]
SAMPLERS = [f"v(samp{k})" for k in range(6)]
PROBES = ["v(ref)", "v(xtop.g0)", "v(xtop.strobe)", *[node for pair in PAIRS for node in pair],
          *SAMPLERS]

# Pulse timing
# The first reference edge only loads inj_gate into pulse_gen's retiming flip-flop. Its pulse
# lands while the ring is still leaving its .ic state and is not measured.
LOAD_EDGE = 0.2e-9
FIRST_EDGE = 4.0e-9
SPACING = 2.0e-9
REF_HIGH = 0.6e-9
EDGE = 20e-12

# Crossing windows around each pulse
# The ring needs about three cycles after a pulse before its crossings lie on a line again, and
# a crossing within a guard before the pulse centre is already moved by the pulse edge.
START_FIT = 2.8e-9
SETTLE = 1.0e-9
GUARD = 0.1e-9
DECISION_READ = 0.5e-9

GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0

# Two-stage placement
# A second run costs as much as two more pulses in the first, since each run settles from its
# .ic state before its first pulse. Each pulse also moves the ring by its own shift, which is not
# known before the coarse run. Delays of 0.4 of a crossing spacing leave no gap wider than a
# third of it among five pulses for any mean shift between -0.2 and 0 of the spacing (the
# quarter and fallback responses lie inside that), where a fifth bunches them at a mean shift
# near -0.2.
COARSE = 5
COARSE_STEP = 0.4
RUN_COST = 2


def span_of(pairs, period):
    """Spacing of the crossings that a pulse can meet: T/4 with A and B, T/2 with A alone."""
    if tuple(pairs) == QUARTER:
        return period / 4
    if tuple(pairs) == FALLBACK:
        return period / 2
    raise ValueError(f"pairs {pairs!r}: only A alone (0,) or A and B (0, 3) are injected")


def kinds_of(pairs):
    return (0, 1, 2, 3) if tuple(pairs) == QUARTER else (0, 2)


def wrap(value, span):
    """Fold into [-span/2, span/2)."""
    return (np.asarray(value, dtype=float) + span / 2) % span - span / 2


# Waveform measurements

def pulse_centres(t, gate, level):
    """Centre (midpoint of the 50 % rising and falling crossings of g0) and width of each pulse."""
    rises = measure.crossings(t, gate, level, "rise")
    falls = measure.crossings(t, gate, level, "fall")
    if rises.size == 0:
        raise ValueError("no pulse on the switch gate")
    falls = falls[falls > rises[0]]
    if falls.size != rises.size or np.any(falls < rises) or np.any(falls[:-1] > rises[1:]):
        raise ValueError(f"switch gate pulses do not pair up ({rises.size} rising, "
                         f"{falls.size} falling)")
    return (rises + falls) / 2, falls - rises


def segment_groups(crossings, centres, period_guess, start, stop):
    """Crossings of each kind inside each segment, indexed by ring cycle.

    Segment j runs up to pulse j, and the last one runs to stop. A crossing counts once the ring
    has settled after the pulse before, and until a guard before the next pulse.
    """
    centres = measure._edges("centres", centres)
    guess = measure._number("period_guess", period_guess)
    if guess <= 0:
        raise ValueError("period_guess must be positive")
    lows = np.concatenate([[start], centres + SETTLE])
    highs = np.concatenate([centres - GUARD, [stop]])
    if np.any(highs - lows < 2 * guess):
        raise ValueError("a segment between pulses is shorter than two ring periods")
    groups = {}
    for kind, times in enumerate(crossings):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise ValueError(f"crossings of kind {kind} are not a list of finite times")
        for segment, (low, high) in enumerate(zip(lows, highs)):
            inside = times[(times > low) & (times < high)]
            if inside.size < 2:
                continue
            steps = np.diff(inside) / guess
            if np.any(np.abs(steps - 1) > 0.25):
                raise ValueError(f"segment {segment}, kind {kind}: crossings are not one "
                                 "period apart")
            groups[(segment, kind)] = (np.arange(inside.size, dtype=float), inside)
    if not groups:
        raise ValueError("no segment holds two crossings of one kind")
    return groups, len(lows), len(crossings)


def common_lines(groups, segments, kinds):
    """One period for all groups and, for each segment and kind, one crossing on its line."""
    numerator = sum(np.sum((n - n.mean()) * (t - t.mean())) for n, t in groups.values())
    denominator = sum(np.sum((n - n.mean())**2) for n, t in groups.values())
    if denominator == 0:
        raise ValueError("too few crossings for a period")
    period = numerator / denominator
    lines = np.full((segments, kinds), np.nan)
    for (segment, kind), (n, t) in groups.items():
        lines[segment, kind] = t.mean() - period * n.mean()
    return period, lines


def segment_lines(crossings, centres, period_guess, start, stop):
    """Crossing lines with one period over the whole run."""
    return common_lines(*segment_groups(crossings, centres, period_guess, start, stop))


def local_lines(crossings, centres, period_guess, start, stop):
    """Crossing lines on both sides of each pulse, with a period fitted to those two segments.

    The ring's period still creeps for ten or more nanoseconds after the .ic start (0.6 ps at
    the slow corner) while the bias settles, and one period for the whole run would turn that
    creep into shift errors of several tenths of a ps.
    """
    groups, segments, kinds = segment_groups(crossings, centres, period_guess, start, stop)
    periods, before, after = [], [], []
    for k in range(segments - 1):
        pair = {key: value for key, value in groups.items() if key[0] in (k, k + 1)}
        if not pair:
            raise ValueError(f"pulse {k}: no crossings on either side")
        period, lines = common_lines(pair, segments, kinds)
        periods.append(period)
        before.append(lines[k])
        after.append(lines[k + 1])
    return np.array(periods), np.array(before), np.array(after)


def nearest_on_line(anchor, period, instant):
    """Crossing of a line (anchor + k * period) nearest to an instant."""
    return anchor + period * np.rint((instant - anchor) / period)


def pulse_shifts(before, after, periods, centres):
    """Shift of the ring at each pulse in ps, positive when the pulse advanced the crossings.

    Returns the mean over the crossing kinds and the spread between them.
    """
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    centres = np.asarray(centres, dtype=float)
    periods = np.broadcast_to(np.asarray(periods, dtype=float), centres.shape)
    if before.ndim != 2 or before.shape != after.shape or before.shape[0] != centres.size:
        raise ValueError(f"need lines on both sides of each of {centres.size} pulses")
    shifts, spreads = [], []
    for k, centre in enumerate(centres):
        expected = nearest_on_line(before[k], periods[k], centre)
        actual = nearest_on_line(after[k], periods[k], expected)
        moved = (expected - actual)[np.isfinite(expected) & np.isfinite(actual)]
        if moved.size == 0:
            raise ValueError(f"pulse {k}: no crossing kind on both sides")
        shifts.append(moved.mean())
        spreads.append(np.ptp(moved))
    return np.array(shifts) * 1e12, np.array(spreads) * 1e12


def deciding_crossing(before, periods, centres, kinds):
    """Undisturbed crossing nearest each pulse centre, its kind and its time after the centre."""
    before = np.asarray(before, dtype=float)
    periods = np.broadcast_to(np.asarray(periods, dtype=float), np.shape(centres))
    offsets, chosen = [], []
    for k, centre in enumerate(centres):
        best = None
        for kind in kinds:
            if not np.isfinite(before[k, kind]):
                continue
            offset = nearest_on_line(before[k, kind], periods[k], centre) - centre
            if best is None or abs(offset) < abs(best[0]):
                best = (offset, kind)
        if best is None:
            raise ValueError(f"pulse {k}: no line of a deciding pair before it")
        offsets.append(best[0])
        chosen.append(best[1])
    return np.array(offsets) * 1e12, np.array(chosen, dtype=int)


def in_windows(times, lows, highs):
    times = np.asarray(times, dtype=float)
    inside = np.zeros(times.shape, dtype=bool)
    for low, high in zip(lows, highs):
        inside |= (times > low) & (times < high)
    return inside


def quiet_windows(centres, stop, start=START_FIT):
    """Stretches where the ring has settled from its start and from the pulse before."""
    centres = np.asarray(centres, dtype=float)
    return (np.concatenate([[start], centres + SETTLE]),
            np.concatenate([centres - GUARD, [stop]]))


def sampler_reads(t, data, strobes, level):
    """Time from each pair's last rising crossing to every strobe, and every sampler's answer.

    Returns two arrays of one row a strobe and one column a pair.
    """
    lags, answers = [], []
    for k, (a, b) in enumerate(PAIRS):
        rising = measure.diff_crossings(t, data[a], data[b], "rise")
        index = np.searchsorted(rising, strobes) - 1
        if np.any(index < 0):
            raise BenchError(f"no pair-{k} crossing before the first strobe")
        lags.append(strobes - rising[index])
        answers.append(np.interp(strobes + DECISION_READ, t, data[SAMPLERS[k]]) > level)
    return np.array(lags).T, np.array(answers).T


def pair_levels(t, data, windows):
    """Mean slope of every pair at its rising crossings and its mean common mode, both settled."""
    slopes, levels = [], []
    quiet = in_windows(t, *windows)
    for k, (a, b) in enumerate(PAIRS):
        difference = data[a] - data[b]
        crossings = measure.crossings(t, difference, 0.0, "rise")
        crossings = crossings[in_windows(crossings, *windows)]
        if crossings.size == 0:
            raise BenchError(f"pair {k} has no settled rising crossing")
        slopes.append(np.mean(np.interp(crossings, t, np.gradient(difference, t))))
        levels.append(np.mean((data[a] + data[b])[quiet]) / 2)
    return np.array(slopes), np.array(levels)


def crossed_before_decision(samples, kinds, level):
    """True where the deciding sampler saw its pair already past the crossing."""
    samples = np.asarray(samples, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    if samples.shape != kinds.shape:
        raise ValueError("one sample a pulse is needed")
    high = samples > level
    rising = (kinds == 0) | (kinds == 1)
    return np.where(rising, high, ~high)


# Curve analysis

def _points(x, s, span):
    x = np.asarray(x, dtype=float)
    s = np.asarray(s, dtype=float)
    if x.ndim != 1 or x.shape != s.shape:
        raise ValueError("crossing positions and shifts must be equal-length lists")
    if x.size < 4:
        raise ValueError(f"need at least 4 points of the phase response, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(s))):
        raise ValueError("NaN or infinite point in the phase response")
    span = measure._number("span", span)
    if span <= 0:
        raise ValueError("span must be positive")
    x = wrap(x, span)
    order = np.argsort(x)
    return x[order], s[order], span


def shift_at(x, s, span, where):
    """Shift interpolated on the periodic curve."""
    x, s, span = _points(x, s, span)
    return np.interp(wrap(where, span), np.concatenate([[x[-1] - span], x, [x[0] + span]]),
                     np.concatenate([[s[-1]], s, [s[0]]]))


def slope_at(x, s, span, where, count=4, reach=10.0):
    """Slope of a line fitted to the count points nearest where (beta at that crossing)."""
    x, s, span = _points(x, s, span)
    distance = wrap(x - where, span)
    nearest = np.argsort(np.abs(distance))[:count]
    if nearest.size < count or np.abs(distance[nearest]).max() > reach:
        raise ValueError(f"fewer than {count} points within {reach} of {where}")
    return float(np.polyfit(distance[nearest], s[nearest], 1)[0])


def lock_region(x, s, span):
    """Early and late edges of the rising branch (crossing after pulse centre) and its height.

    The map x' = x - s(x) - e has a stable fixed point while 0 < s' < 2, so the free-running
    offsets that lock span the rise of s from its lowest to its highest point.
    """
    x, s, span = _points(x, s, span)
    low, high = int(np.argmin(s)), int(np.argmax(s))
    early, late = x[low], x[high]
    if late <= early:
        late += span
    return float(early), float(late), float(s[high] - s[low])


def decision_instant(x, crossed):
    """Crossing position where the deciding sampler flips, the bracket around it and misfits.

    Decisions read crossed for a crossing before the decision instant, so the flip is the
    threshold with the fewest decisions on the wrong side.
    """
    x = np.asarray(x, dtype=float)
    crossed = np.asarray(crossed, dtype=bool)
    if x.ndim != 1 or x.shape != crossed.shape or x.size < 2:
        raise ValueError("need one decision for each crossing position")
    if not np.all(np.isfinite(x)):
        raise ValueError("NaN or infinite crossing position")
    if crossed.all() or not crossed.any():
        raise ValueError("the decisions never flip over the positions tried")
    order = np.argsort(x)
    x, crossed = x[order], crossed[order]
    candidates = (x[:-1] + x[1:]) / 2
    misfits = np.array([np.count_nonzero(crossed & (x > c)) + np.count_nonzero(~crossed & (x < c))
                        for c in candidates])
    best = int(np.argmin(misfits))
    return float(candidates[best]), (float(x[best]), float(x[best + 1])), int(misfits[best])


def schedule(first, targets, x, s, span):
    """Delays beyond whole ring cycles that put each later pulse at its target crossing.

    A pulse delayed by d meets the crossing d earlier, and the pulse before moved it by
    s(x), so x[k+1] = x[k] - s(x[k]) - d[k]. Delays lie in [0, span).
    """
    targets = np.asarray(targets, dtype=float)
    delays = []
    position = float(first)
    for target in targets[1:]:
        moved = position - float(shift_at(x, s, span, position))
        delays.append((moved - target) % span)
        position = float(target)
    return np.array(delays)


def flip_bracket(x, crossed):
    """Bracket of the decision flip, either polarity, or None if the decisions never flip."""
    x = np.asarray(x, dtype=float)
    crossed = np.asarray(crossed, dtype=bool)
    if crossed.all() or not crossed.any():
        return None
    found = [decision_instant(x, flags) for flags in (crossed, ~crossed)]
    return min(found, key=lambda item: item[2])[1]


def dense_targets(x, s, crossed, span, count):
    """Crossings for the second run: the decision bracket first, then the widest gaps.

    Half the pulses, rounded up and never fewer than three where there are three, split the
    coarse decision bracket evenly, so that the bracket comes down to about the accuracy with
    which pulses land (3 ps). With four of five the later pulses landed up to 6 ps off at ff
    and 16 ps off in the fallback response at ss, so the bracket came out wider. The rest go
    one at a time into the middle of the widest gap, and a gap that reaches into the rising
    branch counts twice, because beta, the pull and the lock region are read there. The branch
    reaches out to the coarse points on either side of its lowest and highest ones, because
    its true ends can lie anywhere up to them: judged by a fixed margin alone, a 44 ps gap
    after the highest coarse point (+5.4 ps) of the fallback response at ss was never filled,
    the peak near +19 ps went unmeasured, and the lock region seemed to end before the
    decision instant.
    """
    x = wrap(x, span)
    chosen = []
    bracket = flip_bracket(x, crossed)
    if bracket is not None:
        inside = max((count + 1) // 2, min(count, 3))
        low, high = bracket
        fractions = (np.arange(inside) + 1) / (inside + 1)
        order = np.argsort(np.abs(fractions - 0.5), kind="stable")
        chosen = list(low + (high - low) * fractions[order])

    # fill the widest gaps, those on the rising branch weighted twice
    early, late, _ = lock_region(x, s, span)
    margin = span / COARSE / 2
    ordered = np.argsort(x)
    sorted_x, sorted_s = x[ordered], np.asarray(s, dtype=float)[ordered]
    before_low = sorted_x[(int(np.argmin(sorted_s)) - 1) % x.size]
    after_high = sorted_x[(int(np.argmax(sorted_s)) + 1) % x.size]
    while len(chosen) < count:
        placed = np.sort(wrap(np.concatenate([x, chosen]), span))
        gaps = np.diff(np.concatenate([placed, [placed[0] + span]]))
        middles = placed + gaps / 2
        on_branch = (((middles - early + margin) % span <= late - early + 2 * margin)
                     | ((middles - before_low) % span <= (after_high - before_low) % span))
        best = int(np.argmax(gaps * np.where(on_branch, 2.0, 1.0)))
        chosen.append(float(wrap(middles[best], span)))
    return np.array(chosen[:count])


# Simulation

def reference_pwl(edges):
    """Reference source whose ref rises at each listed instant, through the top's inverters."""
    points = ["0 {vdd}"]
    for edge in edges:
        points.append(f"{edge:.6e} {{vdd}} {edge + EDGE:.6e} 0")
        points.append(f"{edge + REF_HIGH:.6e} 0 {edge + REF_HIGH + EDGE:.6e} {{vdd}}")
    return "\n".join([
        "Vsrc src 0 PWL(" + " ".join(points) + ")",
        "xsrc vss vdd src ref_in INVx1_ASAP7_75t_R",
        "Cref ref_in vss {cwire}",
    ])


def run_pulses(sim, name, band, fine, pairs, edges):
    """Ring free running at its codes, one reference pulse at each edge, injection on pairs."""
    vdd = sim.corner["vdd"]
    fine_nodes = [f"fine{k}_in" for k in range(FINE_BITS)]
    stop = edges[-1] + SPACING
    deck = [sim.preamble(f"phase response {name}"), reference_pwl([LOAD_EDGE, *edges]), loads(),
            top_instance(fine_nodes)]
    deck += code_sources("band", band, BAND_BITS, vdd, inverted=True)
    deck += code_sources("fine", fine, FINE_BITS, vdd)
    deck += controls(vdd, pairs, True)
    deck += [ring_ic(vdd)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(PROBES),
               "run", f"wrdata {name}.txt " + " ".join(PROBES), "echo bench_done", "quit",
               ".endc", ".end", ""]

    # run once more at half the step ceiling if the step collapses
    # At the fast corner the collapse can first show as a singular-matrix warning on a trim
    # device, which the runner's own retry does not take for a collapse.
    for attempt in range(2):
        tran = f".tran 1p {stop:.6e} 0 {sim.max_step:.1e} uic"
        try:
            sim.run(name, "\n".join(deck + [tran] + control))
            break
        except BenchError as error:
            text = str(error).lower()
            if attempt or not ("singular" in text or "timestep too small" in text):
                raise
            sim.max_step /= 2
            print(f"  {name}: time step collapsed, running again at a "
                  f"{sim.max_step * 1e12:.1f} ps ceiling", flush=True)
    return read_run(sim, name, PROBES, stop), stop


def measure_run(sim, data, stop, pairs, period_guess, count, start=START_FIT):
    """Crossing position, shift and decision of every pulse in one run."""
    vdd = sim.corner["vdd"]
    t = data["time"]
    centres, widths = pulse_centres(t, data["v(xtop.g0)"], vdd / 2)
    centres, widths = centres[centres > start], widths[centres > start]
    if centres.size != count:
        raise BenchError(f"{centres.size} pulses on g0, {count} expected")

    # fit the crossing lines
    crossings = [measure.diff_crossings(t, data[a], data[b], direction)
                 for a, b, direction in KINDS]
    period, _ = segment_lines(crossings, centres, period_guess, start, stop)
    periods, before, after = local_lines(crossings, centres, period_guess, start, stop)
    shifts, spreads = pulse_shifts(before, after, periods, centres)
    offsets, kinds = deciding_crossing(before, periods, centres, kinds_of(pairs))

    # read the deciding samplers and the strobe
    samples = np.array([np.interp(centre + DECISION_READ, t, data[DECIDING_SAMPLER[kind]])
                        for centre, kind in zip(centres, kinds)])
    crossed = crossed_before_decision(samples, kinds, vdd / 2)
    strobes = measure.crossings(t, data["v(xtop.strobe)"], vdd / 2, "rise")
    strobe = np.array([strobes[np.searchsorted(strobes, centre - 50e-12)] - centre
                       if np.searchsorted(strobes, centre - 50e-12) < strobes.size else np.nan
                       for centre in centres]) * 1e12
    if not np.all(np.isfinite(strobe)):
        raise BenchError("a pulse has no strobe edge after it")

    # read all six samplers at every strobe, and the pairs between the pulses
    edges = centres + strobe * 1e-12
    lags, answers = sampler_reads(t, data, edges, vdd / 2)
    slopes, levels = pair_levels(t, data, quiet_windows(centres, stop, start))
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    index = np.searchsorted(ref_edges, edges) - 1
    if np.any(index < 0):
        raise BenchError("a strobe edge has no reference edge before it")
    return {"period": period, "centres": centres, "width_ps": widths * 1e12, "crossing_ps": offsets,
            "kind": kinds, "shift_ps": shifts, "spread_ps": spreads, "crossed": crossed,
            "strobe_ps": strobe, "ref_strobe_ps": (edges - ref_edges[index]) * 1e12,
            "sampler_lags": lags, "sampler_reads": answers, "pair_slopes": slopes[np.newaxis],
            "pair_levels": levels[np.newaxis]}


def golden_targets(count, low, high):
    return low + (high - low) * ((np.arange(count) * GOLDEN) % 1.0)


def measured_run(sim, name, band, fine, pairs, period, edges, start=START_FIT):
    """One run of pulses at the given reference edges, measured from start on."""
    data, stop = run_pulses(sim, name, band, fine, pairs, edges)
    result = measure_run(sim, data, stop, pairs, period, len(edges), start)
    result["name"] = name
    result["seconds"] = sim.seconds[name]
    result["span_ps"] = span_of(pairs, result["period"]) * 1e12
    result["phase_deg"] = -360.0 * result["crossing_ps"] * 1e-12 / result["period"]
    print(f"phase response {name}: free-running period {result['period'] * 1e12:.3f} ps, "
          f"{result['seconds']:.0f} s of ngspice", flush=True)
    return result


def reference_edges(period, first_delay, delays, first=FIRST_EDGE):
    cycles = round(SPACING / period)
    return first + first_delay + np.concatenate([[0.0], np.cumsum(cycles * period + delays)])


def run_name(pairs, band, fine):
    return f"phase_{'ab' if tuple(pairs) == QUARTER else 'a'}_b{band}_f{fine}"


def coarse_run(sim, band, fine, pairs, frequency, lead=FIRST_EDGE):
    """One run of COARSE pulses spread evenly over one crossing spacing, the first pulse lead
    after the .ic start."""
    start = lead - (FIRST_EDGE - START_FIT)
    base = run_name(pairs, band, fine)
    period = 1.0 / frequency
    step = COARSE_STEP * span_of(pairs, period)
    print(f"phase response {base}: {COARSE} coarse pulses, pairs {list(pairs)}", flush=True)
    return measured_run(sim, base, band, fine, pairs, period,
                        reference_edges(period, 0.0, np.full(COARSE - 1, step), lead), start)


def phase_response(sim, band, fine, pairs, frequency, points=24, window=None, earlier=None,
                   lead=FIRST_EDGE, suffix="_dense"):
    """Phase response of the free-running ring to single pulses on the given pairs.

    Without window the response is measured in two runs that together cost as much as one run
    of points pulses. A coarse run spreads COARSE pulses evenly over one crossing spacing, and
    a second run places the rest from the coarse curve, about half of them inside the decision
    bracket. With window (low, high in ps of crossing after pulse centre) and the result of an
    earlier call at the same codes, one run places points pulses inside the window. Returns one
    entry a pulse and the free-running period. Every run starts its first pulse lead after
    the .ic start and fits crossings from a fixed time before it.
    """
    start = lead - (FIRST_EDGE - START_FIT)
    base = run_name(pairs, band, fine)
    if window is not None:
        if earlier is None:
            raise ValueError("a window needs the earlier result to place its pulses")
        if points < 4:
            raise ValueError("at least 4 pulses are needed")
        # The earlier call's fitted period places the pulses, because the search's short free
        # run leaves an error that adds up over the run (0.02 % is 10 ps over 24 pulses).
        period = earlier["period"]
        span = span_of(pairs, period) * 1e12
        print(f"phase response {base}{suffix}: {points} pulses, pairs {list(pairs)}", flush=True)
        targets = golden_targets(points, window[0], window[1])
        targets[0] = earlier["crossing_ps"][0]
        delays = schedule(targets[0], targets, earlier["crossing_ps"], earlier["shift_ps"], span)
        return measured_run(sim, f"{base}{suffix}", band, fine, pairs, period,
                            reference_edges(period, 0.0, delays * 1e-12, lead), start)

    dense = points - COARSE - RUN_COST
    if dense < 2:
        raise ValueError(f"a budget of {points} pulses leaves {dense} for the second run, "
                         f"at least {COARSE + RUN_COST + 2} are needed")

    # spread the coarse pulses over the crossing spacing
    coarse = coarse_run(sim, band, fine, pairs, frequency, lead)

    # place the rest from the coarse curve, starting from the coarse run's first pulse
    period = coarse["period"]
    span_ps = span_of(pairs, period) * 1e12
    x, shift = coarse["crossing_ps"], coarse["shift_ps"]
    targets = dense_targets(x, shift, coarse["crossed"], span_ps, dense)
    first_delay = (x[0] - targets[0]) % span_ps
    delays = schedule(targets[0], targets, x, shift, span_ps)
    print(f"phase response {base}_targeted: {dense} pulses aimed at "
          + " ".join(f"{target:+.1f}" for target in targets) + " ps", flush=True)
    second = measured_run(sim, f"{base}_targeted", band, fine, pairs, period,
                          reference_edges(period, first_delay * 1e-12, delays * 1e-12, lead),
                          start)
    missed = wrap(second["crossing_ps"] - targets, span_ps)
    print(f"phase response {base}_targeted: pulses landed up to {np.max(np.abs(missed)):.1f} ps "
          "from their targets", flush=True)
    return merge(coarse, second)


# Entries of a result that hold one value a pulse, and one a run
PULSE_KEYS = ("centres", "width_ps", "crossing_ps", "kind", "shift_ps", "spread_ps", "crossed",
              "strobe_ps", "phase_deg", "ref_strobe_ps", "sampler_lags", "sampler_reads")
RUN_KEYS = ("pair_slopes", "pair_levels")


def merge(first, second, skip=0):
    """Pool the pulses of two calls at the same codes and pairs, leaving out the first skip
    pulses of the second."""
    merged = dict(first)
    for key in PULSE_KEYS:
        merged[key] = np.concatenate([first[key], second[key][skip:]])
    for key in RUN_KEYS:
        merged[key] = np.concatenate([first[key], second[key]])
    merged["period"] = (first["period"] + second["period"]) / 2
    merged["seconds"] = first["seconds"] + second["seconds"]
    merged["name"] = first["name"] + "+" + second["name"]
    return merged


def print_table(result):
    print("pulse kind crossing_ps phase_deg shift_ps spread_ps crossed strobe_ps width_ps")
    for k in np.argsort(result["crossing_ps"]):
        print(f"{k:5d} {result['kind'][k]:4d} {result['crossing_ps'][k]:11.2f} "
              f"{result['phase_deg'][k]:9.1f} {result['shift_ps'][k]:8.3f} "
              f"{result['spread_ps'][k]:9.3f} {int(result['crossed'][k]):7d} "
              f"{result['strobe_ps'][k]:9.2f} {result['width_ps'][k]:8.2f}")
