"""Fits of the behavioural ring to transistor runs"""

import math

import numpy as np

HARMONICS = 8


def _finite(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def fourier_fit(phases, shifts, harmonics=HARMONICS):
    """Least-squares Fourier series of a phase response, phases and shifts in ring cycles."""
    x = _finite("phases", phases, minimum=3)
    y = _finite("shifts", shifts, minimum=3)
    if x.size != y.size:
        raise ValueError(f"{x.size} phases against {y.size} shifts")
    harmonics = min(int(harmonics), (x.size - 1) // 2)
    if harmonics < 1:
        raise ValueError("too few phases for one harmonic")
    if np.unique(np.round(x % 1.0, 9)).size != x.size:
        raise ValueError("repeated phase in the phase response")

    # solve for the cosine and sine terms
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * x), np.sin(2 * math.pi * n * x)]
    solution = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)[0]
    cosines = np.zeros(HARMONICS)
    sines = np.zeros(HARMONICS)
    cosines[:harmonics] = solution[1::2]
    sines[:harmonics] = solution[2::2]
    return {"c0": float(solution[0]), "cos": cosines, "sin": sines}


def fourier_eval(series, x):
    """Phase response of a fitted series at ring phase x (cycles)."""
    w = 2 * math.pi * np.asarray(x, dtype=float)
    total = np.full(w.shape, series["c0"])
    for n, (a, b) in enumerate(zip(series["cos"], series["sin"]), start=1):
        total = total + a * np.cos(n * w) + b * np.sin(n * w)
    return total


def fourier_slope(series, x):
    """Derivative of a fitted series with respect to its argument x."""
    w = 2 * math.pi * np.asarray(x, dtype=float)
    total = np.zeros(w.shape)
    for n, (a, b) in enumerate(zip(series["cos"], series["sin"]), start=1):
        total = total + 2 * math.pi * n * (b * np.cos(n * w) - a * np.sin(n * w))
    return total


def band_period(points):
    """Relative period change per band step, from (band, frequency) points on the 1/f line."""
    if len(points) < 2:
        raise ValueError("need two bands for the period line")
    bands = _finite("bands", [point[0] for point in points], minimum=2)
    frequencies = _finite("frequencies", [point[1] for point in points], minimum=2)
    if np.any(frequencies <= 0):
        raise ValueError("band frequency must be positive")
    if np.unique(bands).size < 2:
        raise ValueError("period line needs two different bands")
    slope, intercept = np.polyfit(bands, 1 / frequencies, 1)
    return float(slope), float(intercept)


def fine_curve(points, fine0):
    """Relative frequency per code and per code squared about fine0, from (code, f) points."""
    codes = _finite("codes", [point[0] for point in points], minimum=2)
    frequencies = _finite("frequencies", [point[1] for point in points], minimum=2)
    if np.unique(codes).size < 2:
        raise ValueError("fine fit needs two different codes")
    if np.any(frequencies <= 0):
        raise ValueError("fine frequency must be positive")
    order = 2 if np.unique(codes).size >= 3 else 1
    coefficients = np.polyfit(codes - fine0, frequencies, order)
    f0 = coefficients[-1]
    gain = coefficients[-2] / f0
    curve = coefficients[0] / f0 if order == 2 else 0.0
    return float(f0), float(gain), float(curve)


def secant_code(points, target, top):
    """Next fine code from the two latest (code, frequency) points, clipped to 0..top."""
    if len(points) < 2:
        raise ValueError("need two points for a secant step")
    (c0, f0), (c1, f1) = points[-2], points[-1]
    if f1 == f0:
        raise ValueError("secant points have equal frequency")
    code = c1 + (target - f1) * (c1 - c0) / (f1 - f0)
    return int(min(max(round(code), 0), top))


def decision_fit(lags, decisions, period, span=(-10e-12, 40e-12), step=0.25e-12):
    """Common decision instant after the strobe edge and the polarity of every sampler.

    lags[k]: time from the last rising crossing of pair k to each strobe edge (0 to
    period); decisions[k]: 1 where sampler k reported its pair positive. A sampler of
    the right polarity reports positive when the pair's phase at the decision instant lies in
    the first half cycle after a rising crossing.
    """
    if period <= 0:
        raise ValueError("period must be positive")
    if len(lags) != len(decisions) or not lags:
        raise ValueError("need lags and decisions for the same samplers")
    pairs = []
    for k, (lag, answer) in enumerate(zip(lags, decisions)):
        lag = _finite(f"lags {k}", lag, minimum=4)
        answer = _finite(f"decisions {k}", answer, minimum=4)
        if lag.size != answer.size:
            raise ValueError(f"sampler {k}: {lag.size} lags against {answer.size} decisions")
        if not np.all((answer == 0) | (answer == 1)):
            raise ValueError(f"sampler {k}: decisions must be 0 or 1")
        pairs.append((lag, answer == 1))

    # score every candidate instant, each sampler at the polarity that fits it best
    delays = np.arange(span[0], span[1] + step / 2, step)
    scores = []
    for delay in delays:
        total, polarities, errors = 0, [], []
        for lag, positive in pairs:
            phase = ((lag + delay) / period) % 1.0
            wrong = int(np.sum((phase < 0.5) != positive))
            polarity = 1 if wrong <= positive.size - wrong else -1
            errors.append(min(wrong, positive.size - wrong))
            polarities.append(polarity)
            total += errors[-1]
        scores.append((total, polarities, errors))

    # take the middle of the best run of instants
    totals = np.array([score[0] for score in scores])
    best = np.flatnonzero(totals == totals.min())
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    widest = max(runs, key=len)
    middle = int(widest[len(widest) // 2])
    total, polarities, errors = scores[middle]
    return {"delay": float(delays[middle]),
            "resolution": float((widest[-1] - widest[0] + 1) * step),
            "polarity": polarities, "errors": errors,
            "count": [lag.size for lag, _ in pairs]}
