"""Waveform measurements for the benches"""

import math
import os

import numpy as np


def _edges(name, edges, minimum=1):
    array = np.asarray(edges, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} edge times, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite edge time")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: edge times are not increasing")
    return array


def _waveform(t, v):
    time = _edges("time", t, minimum=2)
    value = np.asarray(v, dtype=float)
    if value.shape != time.shape:
        raise ValueError(f"value length {value.size} differs from time length {time.size}")
    if not np.all(np.isfinite(value)):
        raise ValueError("NaN or infinite value in waveform")
    return time, value


def _number(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number")
    return number


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # check header form
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names (pair form); write it with "
                         "'set wr_singlescale' and 'set wr_vecnames'")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line; write it with 'set wr_vecnames'")

    # parse rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: scale column '{names[0]}' is not increasing")

    # pick columns, scale always included
    result = {names[0]: data[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise ValueError(f"{path}: no column '{column}' (have {', '.join(names)})")
        result[column] = data[:, names.index(key)]
    return result


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated."""
    time, value = _waveform(t, v)
    delta = value - _number("level", level)

    # treat a sample exactly at level as high so each crossing counts once
    high = delta >= 0
    if direction == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    elif direction == "fall":
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    fraction = delta[index] / (delta[index] - delta[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def diff_crossings(t, a, b, direction):
    """Crossings of a - b through zero."""
    time, first = _waveform(t, a)
    _, second = _waveform(time, b)
    return crossings(time, first - second, 0.0, direction)


def frequency(edges):
    """Mean frequency from a least-squares line of edge time against edge index."""
    times = _edges("edges", edges, minimum=2)
    index = np.arange(times.size, dtype=float)
    period = np.polyfit(index, times, 1)[0]
    return 1.0 / period


def freq_error_ppm(out_edges, ref_edges, ratio_num, ratio_den, window_ref_cycles, start_time):
    """Output frequency error against ratio_num/ratio_den times the reference, in ppm."""
    output = _edges("out_edges", out_edges, minimum=3)
    reference = _edges("ref_edges", ref_edges, minimum=2)
    start = _number("start_time", start_time)
    if int(ratio_num) != ratio_num or int(ratio_den) != ratio_den or ratio_num < 1 or ratio_den < 1:
        raise ValueError(f"ratio {ratio_num}/{ratio_den} is not a ratio of positive integers")

    # check window holds whole phase patterns
    pattern = int(ratio_den) // math.gcd(int(ratio_num), int(ratio_den))
    whole = pattern * 4 // math.gcd(pattern, 4)
    if int(window_ref_cycles) != window_ref_cycles or window_ref_cycles < 40 \
            or window_ref_cycles % whole:
        raise ValueError(f"window of {window_ref_cycles} reference cycles must be a multiple "
                         f"of {whole} and at least 40")

    # place window on reference edges
    first = int(np.searchsorted(reference, start, side="left"))
    last = first + int(window_ref_cycles)
    if last >= reference.size:
        raise ValueError(f"window of {window_ref_cycles} reference cycles from "
                         f"{start:g} s runs past the data")
    begin, end = reference[first], reference[last]
    expected = frequency(reference[first:last + 1]) * ratio_num / ratio_den

    # fit output edges inside window
    inside = output[(output >= begin) & (output < end)]
    if inside.size < 3:
        raise ValueError(f"only {inside.size} output edges inside the window")
    if inside[0] - begin > 2 / expected or end - inside[-1] > 2 / expected:
        raise ValueError("output edges do not cover the window (output stopped?)")

    # Average each phase pattern before the fit, because a periodic edge pattern biases a
    # plain least-squares slope by about amplitude * length / count**2 even over whole patterns.
    block = int(ratio_num) // math.gcd(int(ratio_num), int(ratio_den))
    blocks = inside.size // block
    if blocks < 2:
        raise ValueError(f"only {inside.size} output edges inside the window")
    means = inside[:blocks * block].reshape(blocks, block).mean(axis=1)
    return (frequency(means) * block / expected - 1.0) * 1e6


def edge_before(out_edges, ref_edges):
    """Time of the last output edge strictly before each reference edge, NaN where none."""
    output = _edges("out_edges", out_edges)
    reference = _edges("ref_edges", ref_edges)
    index = np.searchsorted(output, reference, side="left") - 1
    result = np.full(reference.size, np.nan)
    found = index >= 0
    result[found] = output[index[found]]
    return result


def phase_wander_ps(out_edges, ref_edges, lag, start_time):
    """Largest change of output-to-reference edge offset over lag reference cycles, in ps."""
    if int(lag) != lag or lag < 1:
        raise ValueError(f"lag must be a positive integer, got {lag}")
    lag = int(lag)
    reference = _edges("ref_edges", ref_edges)
    reference = reference[reference >= _number("start_time", start_time)]
    if reference.size == 0:
        raise ValueError("no reference edges after start_time")

    # offsets of usable reference edges
    offset = edge_before(out_edges, reference) - reference
    offset = offset[np.isfinite(offset)]
    if offset.size < lag + 4:
        raise ValueError(f"only {offset.size} usable edges, need {lag + 4}")

    # keep the raw difference: a ring slip must show as a jump of one output period
    return float(np.max(np.abs(offset[lag:] - offset[:-lag]))) * 1e12


def _bands(table, minimum):
    bands = []
    for row in table:
        if len(row) != 3:
            raise ValueError(f"band row {row!r} is not (code, f_low, f_high)")
        code, low, high = row[0], _number("f_low", row[1]), _number("f_high", row[2])
        if low >= high:
            raise ValueError(f"band {code}: f_low {low:g} is not below f_high {high:g}")
        bands.append((code, low, high))
    if len(bands) < minimum:
        raise ValueError(f"need at least {minimum} bands, got {len(bands)}")
    return sorted(bands, key=lambda band: band[1] + band[2])


def band_overlap_pct(table):
    """Smallest overlap of adjacent bands, in percent of the narrower band, and that pair."""
    bands = _bands(table, minimum=2)
    worst = None
    for lower, upper in zip(bands[:-1], bands[1:]):
        narrower = min(lower[2] - lower[1], upper[2] - upper[1])
        overlap = (lower[2] - upper[1]) / narrower * 100.0
        if worst is None or overlap < worst[0]:
            worst = (overlap, (lower[0], upper[0]))
    return worst


def band_ends(table):
    """Lowest f_low and highest f_high over all bands."""
    bands = _bands(table, minimum=1)
    return min(band[1] for band in bands), max(band[2] for band in bands)


def supply_sensitivity(f_nom, f_up, vdd_nom, vdd_up):
    """Relative frequency change over relative supply change (0.8 means 0.8 % per %)."""
    f_nom, f_up = _number("f_nom", f_nom), _number("f_up", f_up)
    vdd_nom, vdd_up = _number("vdd_nom", vdd_nom), _number("vdd_up", vdd_up)
    if f_nom <= 0 or vdd_nom <= 0:
        raise ValueError("f_nom and vdd_nom must be positive")
    if vdd_up == vdd_nom:
        raise ValueError("vdd_up equals vdd_nom")
    return ((f_up - f_nom) / f_nom) / ((vdd_up - vdd_nom) / vdd_nom)


def _edge_phase(edges, ref_edges, ratio, pattern):
    """Phase at every output edge inside whole patterns, the reference period and the ratio."""
    if int(ratio) != ratio or ratio < 1 or int(pattern) != pattern or pattern < 1:
        raise ValueError(f"ratio {ratio}/{pattern} is not a ratio of positive integers")
    ratio, pattern = int(ratio), int(pattern)
    reference = _edges("ref_edges", ref_edges, minimum=2 * pattern + 1)
    cycles = reference.size - 1
    if cycles % pattern:
        raise ValueError(f"{cycles} reference cycles are not whole patterns of {pattern}")

    # check that the reference edges are evenly spaced
    index = np.arange(reference.size, dtype=float)
    reference_period, intercept = np.polyfit(index, reference, 1)
    if np.max(np.abs(reference - reference_period * index - intercept)) > reference_period / 10:
        raise ValueError("reference edges are not evenly spaced (an edge missing?)")

    # take the output edges inside the window
    output = _edges("edges", edges, minimum=2)
    inside = output[(output >= reference[0]) & (output < reference[-1])]
    expected = ratio * cycles // pattern
    if inside.size != expected:
        raise ValueError(f"{inside.size} output edges in {cycles} reference cycles, {expected} "
                         f"expected at {ratio}/{pattern}")

    # depart from a line of the ideal period
    period = reference_period * pattern / ratio
    index = np.arange(inside.size, dtype=float)
    departure = inside - inside[0] - index * period

    # remove the drift of the pattern means
    means = departure.reshape(-1, ratio).mean(axis=1)
    centres = np.arange(means.size) * ratio + (ratio - 1) / 2
    slope, intercept = np.polyfit(centres, means, 1)
    departure -= slope * index + intercept

    # A departure this large is a slipped cycle, not a spur.
    if np.max(np.abs(departure)) > period / 4:
        raise ValueError(f"an output edge lies {np.max(np.abs(departure)) * 1e12:.1f} ps off "
                         "the ideal line (a slipped cycle?)")
    return -2 * math.pi * departure / period, reference_period, ratio, pattern


def edge_phase(edges, ref_edges, ratio, pattern=4):
    """Output phase in radians at every output edge from the first reference edge up to the
    last, negative where an edge is late.

    ref_edges must bound two or more whole patterns of pattern reference cycles, over each of
    which the output makes ratio cycles. The phase is each edge's departure from a line of the
    ideal period (pattern reference periods over ratio), less a straight line through the
    pattern means. That removes a slow drift of the output, and leaves anything that repeats
    every pattern as it is, because its pattern means are equal.
    """
    return _edge_phase(edges, ref_edges, ratio, pattern)[0]


def edge_spurs(edges, ref_edges, ratio, pattern=4):
    """Level in dBc of one sideband at every offset m * f_ref / pattern below half the output
    frequency, keyed by the offset in whole Hz, from the phase at every output edge (edge_phase).

    The level is 20 log10(|X| / K) for the K-point DFT of the phase in radians, so a phase of
    amplitude a at that offset reads 20 log10(a / 2). The reference offset and its harmonics are
    among the offsets, and an offset at exactly half the output frequency is left out.
    """
    phase, reference_period, ratio, pattern = _edge_phase(edges, ref_edges, ratio, pattern)
    if ratio < 3:
        raise ValueError(f"no offset of f_ref/{pattern} lies below half the output frequency "
                         f"at {ratio}/{pattern}")
    patterns = phase.size // ratio
    terms = np.abs(np.fft.fft(phase)) / phase.size
    levels = {}
    for m in range(1, (ratio + 1) // 2):
        offset = int(round(m / (pattern * reference_period)))
        levels[offset] = 20 * math.log10(max(float(terms[m * patterns]), 1e-15))
    return levels
