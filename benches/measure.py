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


def edge_spurs(edges, ref_edges, ratio, pattern=4):
    """Sideband levels in dBc of the output phase taken at every output edge (provisional)."""
    bounds = np.asarray(ref_edges, dtype=float)
    cycles = bounds.size - 1
    if cycles < 2 * pattern or cycles % pattern:
        raise ValueError(f"{cycles} reference cycles are not two or more whole patterns")
    times = np.asarray(edges, dtype=float)
    times = times[(times >= bounds[0]) & (times < bounds[-1])]
    count = ratio * cycles // pattern
    if times.size != count:
        raise ValueError(f"{times.size} output edges where {count} were expected")
    period = (bounds[-1] - bounds[0]) / count
    index = np.arange(count)
    deviation = times - index * period
    deviation -= np.mean(deviation)
    phase = 2 * np.pi * deviation / period
    terms = np.fft.fft(phase) / count
    step = cycles // pattern
    levels = {}
    for m in range(step, count // 2 + 1, step):
        offset = m / step * (1 / (bounds[1] - bounds[0])) / pattern
        levels[offset] = 20 * np.log10(max(abs(terms[m]), 1e-15))
    return levels
