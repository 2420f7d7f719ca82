"""Fits of the behavioural ring to transistor runs"""

import math

import numpy as np

HARMONICS = 8

# In the pulse runs so far the measured shifts slowed the ring to between 0.34 and 0.64 of its
# free-running rate during a pulse. A fit that dips below a tenth of the rate has left the
# measured points.
RATE_FLOOR = 0.1

# The series matched to the model's rate form slows the model ring further during a pulse than
# the measured one does, so its floor is lower than the fit's own. Above zero the ring phase
# still only moves forwards.
MATCHED_FLOOR = 0.02

# Ring phase multiples at which the model indexes its series: a pulse on A alone repeats every
# half cycle and one on A and B together every quarter.
ORDERS = (2, 4)

# Penalty weights tried by fourier_fit, per point and relative to harmonic 1. Zero is plain
# least squares, tried only where the points outnumber the terms.
WEIGHTS = (0.0,) + tuple(10.0**k for k in np.arange(-9.0, 0.5, 0.5))


def _finite(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _design(x, harmonics):
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * x), np.sin(2 * math.pi * n * x)]
    return np.column_stack(columns)


def _smoothed(design, y, weight, roughness):
    """Penalised least squares and its leave-one-out residuals."""
    if weight == 0 and design.shape[0] <= design.shape[1]:
        return None, math.inf
    normal = design.T @ design + weight * np.diag(roughness)
    if np.linalg.cond(normal) > 1e12:
        return None, math.inf
    inverse = np.linalg.inv(normal)
    solution = inverse @ design.T @ y
    hat = np.einsum("ij,jk,ik->i", design, inverse, design)
    if np.any(hat > 1 - 1e-9):
        return solution, math.inf
    residuals = (y - design @ solution) / (1 - hat)
    return solution, float(np.sqrt(np.mean(residuals**2)))


def fourier_fit(phases, shifts, harmonics=HARMONICS):
    """Fourier series of a phase response, phases and shifts in ring cycles.

    Every harmonic up to harmonics is kept and damped by a penalty on the curve's mean squared
    second derivative. The penalty weight is the one of WEIGHTS that leaves the smallest
    leave-one-out error, so a sparse or clustered set of pulses gives a smooth curve instead of
    one that swings between them.
    """
    x = _finite("phases", phases, minimum=4)
    y = _finite("shifts", shifts, minimum=4)
    if x.size != y.size:
        raise ValueError(f"{x.size} phases against {y.size} shifts")
    harmonics = min(int(harmonics), HARMONICS)
    if harmonics < 1:
        raise ValueError("a series needs at least one harmonic")
    if np.unique(np.round(x % 1.0, 9)).size != x.size:
        raise ValueError("repeated phase in the phase response")

    # try each penalty weight, scaled to the number of points
    design = _design(x, harmonics)
    roughness = np.concatenate([[0.0], np.repeat(np.arange(1, harmonics + 1)**4.0, 2)])
    best = None
    for weight in WEIGHTS:
        solution, error = _smoothed(design, y, weight * x.size, roughness)
        if best is None or error < best[1]:
            best = (solution, error, weight)
    solution, error, weight = best
    if solution is None or not math.isfinite(error):
        raise ValueError("no penalty weight gives a leave-one-out error")

    cosines = np.zeros(HARMONICS)
    sines = np.zeros(HARMONICS)
    cosines[:harmonics] = solution[1::2]
    sines[:harmonics] = solution[2::2]
    return {"c0": float(solution[0]), "cos": cosines, "sin": sines, "weight": weight,
            "loo_error": error}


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


def slowest_rate(series, pulse_area, period, points=720):
    """Lowest ring rate during a pulse, relative to the free-running rate.

    The model adds the shift of one pulse (cycles) as a rate spread over pulse_area (s), so the
    ring phase runs backwards wherever the series falls below -pulse_area / period.
    """
    if pulse_area <= 0 or period <= 0:
        raise ValueError("pulse area and period must be positive")
    lowest = float(np.min(fourier_eval(series, np.arange(points) / points)))
    return 1 + lowest * period / pulse_area


def check_rate(series, pulse_area, period, name, floor=RATE_FLOOR):
    """Fail when the fitted series would slow the ring below floor of its rate in a pulse."""
    rate = slowest_rate(series, pulse_area, period)
    if rate < floor:
        raise ValueError(f"{name}: the fitted phase response slows the ring to {rate:+.2f} of "
                         f"its rate during a pulse (floor {floor:.2f}), so the fit is not used")
    return rate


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


def rate_form_shift(series, width, edge, period, phases, steps=200, order=4, until=None):
    """Shift in cycles that the model ring takes from one pulse at each phase (order times theta
    at the pulse centre, as the series is indexed: 4 for A and B together, 2 for A alone).

    The model adds series(order theta) / width to its rate while its trapezoid pulse (area width,
    edges edge) is high, so the phase it reads moves during the pulse, both with time and with
    the shift already taken, and the shift it ends with is not series at the centre. until,
    where given, is a time after the pulse centre (s) at which the shift taken so far is
    returned instead.
    """
    if width <= edge or edge < 0 or period <= 0:
        raise ValueError("pulse width must exceed its edge, and the period must be positive")
    if order not in ORDERS:
        raise ValueError(f"order {order} is not one of {ORDERS}")
    phases = np.asarray(phases, dtype=float)
    frequency = 1 / period
    top = width - edge
    begin, end = -top / 2 - edge, top / 2 + edge
    stop = end if until is None else min(max(float(until), begin), end)

    def weight(t):
        return np.clip(np.minimum(t - begin, end - t) / edge, 0.0, 1.0) if edge else 1.0

    def rate(t, theta):
        return frequency + weight(t) * fourier_eval(series, order * theta) / width

    # integrate the phase across the rise, top and fall in turn (classical Runge-Kutta)
    theta = phases / order + frequency * begin
    for low, high in ((begin, begin + edge), (begin + edge, end - edge), (end - edge, end)):
        count = max(1, int(round(steps * (high - low) / (end - begin))))
        high = min(high, stop)
        if high <= low:
            continue
        step = (high - low) / count
        for n in range(count):
            t = low + n * step
            k1 = rate(t, theta)
            k2 = rate(t + step / 2, theta + step / 2 * k1)
            k3 = rate(t + step / 2, theta + step / 2 * k2)
            k4 = rate(t + step, theta + step * k3)
            theta = theta + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return theta - (phases / order + frequency * stop)


def match_rate_form(series, width, edge, period, where, harmonic=1, iterations=12, order=4,
                    reference=None):
    """Series whose rate-form shift matches reference (series itself by default) in value and
    slope at ring phase where.

    A constant and one harmonic that passes through zero at where are added and found by Newton
    steps, because the loop only visits the neighbourhood of its lock point, where the pull and
    beta are set.
    """
    if int(harmonic) != harmonic or not 1 <= harmonic <= HARMONICS:
        raise ValueError(f"harmonic {harmonic} is not in 1 to {HARMONICS}")
    index, angle = int(harmonic) - 1, 2 * math.pi * harmonic * where
    delta = 2e-3
    target = series if reference is None else reference

    def adjusted(offset, amount):
        result = {"c0": series["c0"] + offset, "cos": np.array(series["cos"], dtype=float),
                  "sin": np.array(series["sin"], dtype=float)}
        result["sin"][index] += amount * math.cos(angle)
        result["cos"][index] -= amount * math.sin(angle)
        return result

    def error(offset, amount):
        trial = adjusted(offset, amount)
        values = rate_form_shift(trial, width, edge, period, [where - delta, where, where + delta],
                                 order=order)
        value = float(values[1] - fourier_eval(target, where))
        slope = float((values[2] - values[0]) / (2 * delta) - fourier_slope(target, where))
        return np.array([value, slope])

    guess = np.zeros(2)
    for attempt in range(iterations + 1):
        residual = error(*guess)
        if abs(residual[0]) < 1e-6 and abs(residual[1]) < 1e-4:
            return adjusted(*guess)
        if attempt == iterations:
            break
        jacobian = np.column_stack([(error(*(guess + step)) - residual) / 1e-4
                                    for step in (np.array([1e-4, 0.0]), np.array([0.0, 1e-4]))])
        guess = guess - np.linalg.solve(jacobian, residual)
    raise ValueError(f"the rate form does not match the series at phase {where:.3f} "
                     f"(value off {residual[0]:.2e} cycles, slope off {residual[1]:.2e})")


def rate_form_beta(series, width, edge, period, where, order=4, delta=1e-3):
    """Per-cycle correction that the model's rate form gives at ring phase where (order times
    theta): the fall of its shift per unit of ring phase."""
    values = rate_form_shift(series, width, edge, period, [where - delta, where + delta],
                             order=order)
    return float(-order * (values[1] - values[0]) / (2 * delta))


def _packed(series):
    return np.concatenate([[series["c0"]], series["cos"], series["sin"]])


def _unpacked(values):
    return {"c0": float(values[0]), "cos": np.array(values[1:HARMONICS + 1]),
            "sin": np.array(values[HARMONICS + 1:])}


def rate_form_fit(series, width, edge, period, phases, shifts, order=4, iterations=200,
                  tolerance=3e-4):
    """Series whose rate-form shifts fit the measured shifts, starting from their plain fit.

    The model spreads each pulse's shift over the pulse as a rate, which smooths the curve and,
    on the quarter responses, cut the per-cycle correction from 0.57 to 0.38 at typical. The
    series is found by damped Gauss-Newton steps with the plain fit's own curvature penalty.
    The fit is done when every rate-form shift lies within tolerance (in cycles, 0.1 ps at
    3 GHz) of its measured point, far inside the pulses' landing accuracy. Without a curvature
    penalty the highest harmonics, which the pulse averages away, are barely fixed, and the
    steps then crawl for hundreds of iterations below that. Otherwise the steps have settled
    when the largest is under 1e-8 cycles, or when a step under 1e-5 cycles lowers the cost by
    less than a part in 1e9. Raises ValueError when the steps do not settle.
    """
    phases = _finite("phases", phases, minimum=4)
    shifts = _finite("shifts", shifts, minimum=4)
    if phases.size != shifts.size:
        raise ValueError(f"{phases.size} phases against {shifts.size} shifts")
    weight = float(series.get("weight", 0.0)) * phases.size
    roughness = np.concatenate([[0.0], np.arange(1, HARMONICS + 1)**4.0,
                                np.arange(1, HARMONICS + 1)**4.0])

    def residual(values):
        return rate_form_shift(_unpacked(values), width, edge, period, phases, order=order) \
            - shifts

    def cost(values, errors):
        return float(errors @ errors + weight * np.sum(roughness * values**2))

    values = _packed(series)
    errors = residual(values)
    damping = 1e-6
    step = np.full(values.size, np.inf)
    for _ in range(iterations):
        jacobian = np.empty((phases.size, values.size))
        for k in range(values.size):
            trial = values.copy()
            trial[k] += 1e-5
            jacobian[:, k] = (residual(trial) - errors) / 1e-5
        normal = jacobian.T @ jacobian + weight * np.diag(roughness)
        gradient = jacobian.T @ errors + weight * roughness * values
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = values - step
            trial_errors = residual(trial)
            if cost(trial, trial_errors) <= cost(values, errors) or damping > 1e6:
                break
            damping *= 10
        before = cost(values, errors)
        values, errors = trial, trial_errors
        damping = max(damping / 10, 1e-9)
        largest = np.max(np.abs(step))
        if np.max(np.abs(errors)) < tolerance or largest < 1e-8 or (largest < 1e-5
                              and before - cost(values, errors) <= 1e-9 * before):
            return _unpacked(values)
    raise ValueError(f"the rate-form fit did not settle in {iterations} steps "
                     f"(last step {np.max(np.abs(step)):.1e} cycles)")


def matched_series(series, width, edge, period, where, phases, shifts, order=4,
                   floor=MATCHED_FLOOR, fitted=None):
    """The model's series for a measured phase response, matched at where, and the harmonic
    used to match it.

    The series is first fitted so that its rate-form shifts lie on the measured points
    (rate_form_fit, unless fitted gives that series already), then matched in value and slope
    at where (match_rate_form). Of the first
    and second harmonics, the one whose rate-form shifts then lie nearest the measured points is
    kept, because matching at one point bends the curve elsewhere (at ss a match of the plain
    fit flattened the quarter response until the model never acquired). Raises ValueError when
    neither matches or the match slows the ring below floor of its rate.
    """
    phases = _finite("phases", phases, minimum=4)
    shifts = _finite("shifts", shifts, minimum=4)
    if phases.size != shifts.size:
        raise ValueError(f"{phases.size} phases against {shifts.size} shifts")
    if fitted is None:
        fitted = rate_form_fit(series, width, edge, period, phases, shifts, order=order)
    found, errors = [], []
    for harmonic in (1, 2):
        try:
            matched = match_rate_form(fitted, width, edge, period, where, harmonic, order=order,
                                      reference=series)
        except ValueError as error:
            errors.append(f"harmonic {harmonic}: {error}")
            continue
        if slowest_rate(matched, width, period) < floor:
            errors.append(f"harmonic {harmonic}: slows the ring below {floor:.2f} of its rate")
            continue
        moved = rate_form_shift(matched, width, edge, period, phases, order=order)
        found.append((float(np.sqrt(np.mean((moved - shifts)**2))), harmonic, matched))
    if not found:
        raise ValueError("the model's rate form matches the phase response with neither "
                         "harmonic (" + "; ".join(errors) + ")")
    _, harmonic, matched = min(found, key=lambda item: item[0])
    return matched, harmonic
