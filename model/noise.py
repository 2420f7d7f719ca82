"""Random jitter estimate of the multiplier"""

import concurrent.futures
import json
import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

import bands
import measure
from simulator import BAND_BITS, read_run, ring_ic

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 400e6
TWO_PI = 2 * math.pi

# Integration band of the jitter rows and the reference's assumed white floor at 400 MHz
BAND = (1e6, 200e6)
BAND_POINTS = 400
REF_FLOOR_DBC = -150.0

# Kicks into the free-running ring
# Kick k lands at phase frac(k * golden ratio) of a cycle, so the phases spread evenly. Every
# fifth kick goes into vring. Four p0 kicks carry twice the charge and land a whole number of
# cycles after the kick before them, at its phase (moved by its own shift), spread over the cycle
# so that some meet a strong ISF. They check that the shift is linear in the charge.
KICKS = 26
DOUBLE_KICKS = (1, 7, 11, 13)
KICK_CHARGE = 1e-15
VRING_CHARGE = 4e-15
KICK_WIDTH = 3e-12
KICK_CYCLES = 4
FIRST_KICK = 4e-9
GOLDEN = (math.sqrt(5) - 1) / 2
SETTLE_CYCLES = 1.5
GUARD_CYCLES = 0.1
STEPS_PER_CYCLE = 200
FREE_SETTLE = 1.2e-9
FREE_STOP = 2.4e-9
LINEAR_TOLERANCE = 0.1

# Bias points of one cycle and the .noise sweeps
BIAS_POINTS = 16
RING_SWEEP = "dec 6 1e6 2e10"
EDGE_SWEEP = "dec 6 1e6 1e12"
EDGE_STOP = 2.2e-9
PAIRS = 6
NODES = 12
WORKERS = 2

# Budgeted terms, ps rms
PLAN = {"fallback": {"ring": 1.8, "dac": 0.5, "buffers": 0.3, "injection": 0.5,
                     "reference": 0.2, "total": 2.0},
        "quarter": {"ring": 2.5, "total": 2.7}}
SOURCES = ("ring", "dac", "buffers", "injection", "reference")
LABELS = {"ring": "ring devices", "dac": "DAC and bias", "buffers": "tap and output buffers",
          "injection": "injection path", "reference": "reference", "total": "total"}

NOT_INCLUDED = [
    "the tracking integrator (about 1 MHz, at the band's lower edge), which would cut the ring "
    "and DAC terms further there",
    "the trailing edge of the injection pulse (the pulse_gen delay line and its resistor), so the "
    "leading edge's jitter stands for the pulse centre's",
    "the reference receiver (two kit inverters in the top), clk_mux and the divider",
    "devices on p0 outside the ring's own instances (the band drivers), counted white",
    "supply noise",
    "the change of the ISF while the injection pulse is on",
]


class NoiseError(RuntimeError):
    pass


# Phase-noise arithmetic

def phase_psd(gamma, white, flicker, df, slow=None):
    """One-sided phase PSD (rad^2/Hz) of one source over the offsets df.

    gamma is the ISF in rad/C at the bias points of one cycle, white the source's white current
    PSD (A^2/Hz) there near the carrier, flicker its flicker PSD at the offsets, shape
    (points, len(df)), and slow its white PSD at the offsets where that is not flat (the bias and
    DAC, whose noise rolls off below the carrier). Noise near every harmonic folds down with the
    mean square of the ISF's swing, and noise near DC with the square of the mean of the ISF times
    its amplitude. For a flat white PSD this is mean(gamma^2 white) + mean(gamma sqrt(flicker))^2.
    """
    gamma = np.asarray(gamma, dtype=float)
    white = np.asarray(white, dtype=float)
    df = np.asarray(df, dtype=float)
    flicker = np.asarray(flicker, dtype=float).reshape(gamma.size, df.size)
    slow = np.tile(white[:, None], (1, df.size)) if slow is None else \
        np.asarray(slow, dtype=float).reshape(gamma.size, df.size)
    if gamma.ndim != 1 or white.shape != gamma.shape or not np.all(np.isfinite(flicker)):
        raise ValueError("gamma, white and flicker must cover the same bias points")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(slow < 0) or np.any(df <= 0):
        raise ValueError("noise densities must be non-negative and offsets positive")
    near_dc = (np.mean(gamma[:, None] * np.sqrt(slow), axis=0)**2
               + np.mean(gamma[:, None] * np.sqrt(flicker), axis=0)**2)
    harmonics = max(np.mean(gamma**2 * white) - np.mean(gamma * np.sqrt(white))**2, 0.0)
    return (near_dc + harmonics) / (TWO_PI * df)**2


def ring_shaping(df, beta, rate=REF_HZ):
    """|H|^2 of the injection's high-pass on ring noise, H = (1 - 1/z) / (1 - (1 - beta)/z)."""
    z = np.exp(1j * TWO_PI * np.asarray(df, dtype=float) / rate)
    return np.abs((1 - 1 / z) / (1 - (1 - beta) / z))**2


def reference_shaping(df, beta, rate=REF_HZ):
    """|L|^2 of the ring's low-pass on the reference, L = beta / (1 - (1 - beta)/z)."""
    z = np.exp(1j * TWO_PI * np.asarray(df, dtype=float) / rate)
    return np.abs(beta / (1 - (1 - beta) / z))**2


def check_beta(beta):
    if not 0 < beta <= 1:
        raise ValueError(f"per-cycle correction {beta} lies outside (0, 1]")
    return float(beta)


def band_grid(band=BAND, points=BAND_POINTS):
    return np.geomspace(band[0], band[1], points)


def integrate(df, psd):
    """Integral of a PSD over its offsets, trapezoids in log-log between the points."""
    df, psd = np.asarray(df, dtype=float), np.asarray(psd, dtype=float)
    if df.ndim != 1 or df.size < 2 or psd.shape != df.shape or np.any(np.diff(df) <= 0):
        raise ValueError("need a rising offset grid with one density a point")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise ValueError("densities must be positive and finite to integrate in log-log")
    slope = np.diff(np.log(psd)) / np.diff(np.log(df))
    low, high = df[:-1], df[1:]
    start = psd[:-1]
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    pieces = np.where(flat, start * low * np.log(high / low),
                      start * low / safe * ((high / low)**safe - 1))
    return float(np.sum(pieces))


def jitter_ps(df, psd, f0):
    """rms time jitter over the offsets, in ps, from a one-sided phase PSD at f0."""
    return math.sqrt(integrate(df, psd)) / (TWO_PI * f0) * 1e12


def reference_psd(df, ratio, floor_dbc=REF_FLOOR_DBC):
    """Reference phase PSD at the output, its white floor multiplied by the ratio."""
    level = 10**((floor_dbc + 20 * math.log10(ratio)) / 10)
    return np.full(np.shape(df), 2 * level)


def interpolate_loglog(freq, density, at):
    """Density at the frequencies at, log-log between the points, zero outside the sweep."""
    freq, density, at = (np.asarray(value, dtype=float) for value in (freq, density, at))
    inside = (at >= freq[0]) & (at <= freq[-1])
    result = np.zeros(at.shape)
    floor = np.maximum(density, 1e-300)
    result[inside] = np.exp(np.interp(np.log(at[inside]), np.log(freq), np.log(floor)))
    return result


def sampled_psd(freq, density, rate, df):
    """One-sided PSD, over offsets up to rate / 2, of a voltage noise read once a period.

    Every alias m * rate +- df of the sweep lands on df.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    df = np.asarray(df, dtype=float)
    if np.any(df > rate / 2 * (1 + 1e-9)):
        raise ValueError("offsets must not exceed half the sampling rate")
    total = interpolate_loglog(freq, density, df)
    for m in range(1, int(freq[-1] / rate) + 2):
        total += interpolate_loglog(freq, density, m * rate - df)
        total += interpolate_loglog(freq, density, m * rate + df)
    return total


def edge_slew(t, v, level):
    """Mean |dv/dt| at the crossings of level, both directions."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise ValueError("the waveform never crosses its level")
    return float(np.mean(np.abs(np.diff(v)[index] / np.diff(t)[index])))


# ISF from kicks

def kick_plan(period, kicks=KICKS):
    """(node, charge, time) of every kick and the stop time of the run."""
    plan = []
    for k in range(kicks):
        if k % 5 == 4:
            node, charge = "vring", VRING_CHARGE
        elif k in DOUBLE_KICKS:
            node, charge = "p0", 2 * KICK_CHARGE
        else:
            node, charge = "p0", KICK_CHARGE
        share = ((k - 1 if k in DOUBLE_KICKS else k) * GOLDEN) % 1.0
        plan.append((node, charge, FIRST_KICK + (k * KICK_CYCLES + share) * period))
    return plan, plan[-1][2] + (KICK_CYCLES + 1) * period


def kick_shifts(kinds, kicks, period_guess, start, stop, settle=SETTLE_CYCLES,
                guard=GUARD_CYCLES):
    """Phase (rad, 0 at the first kind's crossing) and shift (s, positive when the kick advanced
    the ring) of each kick.

    kinds holds the crossing times of each crossing kind (the first one sets the phase). The
    crossings of every kind on both sides of a kick lie on lines of one period, fitted to those two
    segments. A segment starts settle periods after the kick before it and ends guard periods
    before the next one. Returns phases, shifts, the spread of the shift over the kinds and the
    local periods.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    if not period_guess > 0:
        raise ValueError("period_guess must be positive")
    lows = np.concatenate([[start], kicks + settle * period_guess])
    highs = np.concatenate([kicks - guard * period_guess, [stop]])
    if np.any(highs - lows < period_guess):
        raise ValueError("a segment between kicks is shorter than one ring period")
    segments = {}
    for kind, times in enumerate(kinds):
        times = np.asarray(times, dtype=float)
        for index, (low, high) in enumerate(zip(lows, highs)):
            inside = times[(times > low) & (times < high)]
            if inside.size == 0:
                continue
            steps = np.diff(inside) / period_guess
            if np.any(np.abs(steps - 1) > 0.2):
                raise ValueError(f"segment {index}, kind {kind}: crossings are not one period "
                                 "apart")
            segments[(index, kind)] = inside

    phases, shifts, spreads, periods = [], [], [], []
    for k, kick in enumerate(kicks):
        pair = {key: value for key, value in segments.items() if key[0] in (k, k + 1)}
        numerator = denominator = 0.0
        for times in pair.values():
            n = np.arange(times.size)
            if times.size > 1:
                numerator += np.sum((n - n.mean()) * (times - times.mean()))
                denominator += np.sum((n - n.mean())**2)
        if denominator == 0:
            raise ValueError(f"kick {k}: too few crossings for a period")
        period = numerator / denominator
        moved = []
        for kind in range(len(kinds)):
            if (k, kind) not in pair or (k + 1, kind) not in pair:
                continue
            before, after = pair[(k, kind)], pair[(k + 1, kind)]
            anchor_before = before.mean() - period * (before.size - 1) / 2
            anchor_after = after.mean() - period * (after.size - 1) / 2
            moved.append((anchor_before - anchor_after + period / 2) % period - period / 2)
        if (k, 0) not in pair or not moved:
            raise ValueError(f"kick {k}: no crossing kind on both sides")
        reference = pair[(k, 0)]
        anchor = reference.mean() - period * (reference.size - 1) / 2
        phases.append(TWO_PI * (((kick - anchor) / period) % 1.0))
        shifts.append(float(np.mean(moved)))
        spreads.append(float(np.ptp(moved)))
        periods.append(period)
    return np.array(phases), np.array(shifts), np.array(spreads), np.array(periods)


# Deck pieces

def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def subckt_devices(name):
    """Transistors of one project subcircuit and its project subinstances: name, drain, source.

    Nets are the subcircuit's own port names, or path-qualified for internal nets.
    """
    source = ROOT / "spice" / f"{name}.sp"
    body, ports = [], None
    for line in spice_lines(source):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif words[0].lower() == ".ends" and ports is not None:
            break
        elif ports is not None:
            body.append(words)
    if ports is None:
        raise NoiseError(f"no subcircuit {name} in {source}")
    devices = []
    for words in body:
        first = words[0][0].lower()
        if first == "n":
            devices.append((words[0].lower(), words[1], words[3]))
        elif first == "x":
            inner = words[-1]
            if (ROOT / "spice" / f"{inner}.sp").is_file():
                inner_ports, inner_devices = subckt_devices(inner)
                mapping = dict(zip(inner_ports, words[1:-1]))
                for device, drain, source_net in inner_devices:
                    devices.append((f"{words[0].lower()}.{device}",
                                    mapping.get(drain, f"{words[0]}.{drain}"),
                                    mapping.get(source_net, f"{words[0]}.{source_net}")))
    return ports, devices


def ring_instances():
    """Instance lines of the ring: name, nets and subcircuit."""
    result = []
    inside = False
    for line in spice_lines(ROOT / "spice/ring.sp"):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "ring"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            result.append((words[0].lower(), words[1:-1], words[-1]))
    return result


def node_devices(node):
    """Transistors of every ring instance wired to a ring net, with the vector name that .noise
    gives each, and whether its channel runs between that net and vring."""
    found = []
    for instance, nets, subckt in ring_instances():
        if node not in nets:
            continue
        ports, devices = subckt_devices(subckt)
        mapping = dict(zip(ports, nets))
        for device, drain, source in devices:
            ends = {mapping.get(drain, drain), mapping.get(source, source)}
            found.append((f"n.xring.{instance}.{device}", ends == {node, "vring"}))
    if not found:
        raise NoiseError(f"no ring instance is wired to {node}")
    return found


def supply_devices():
    """Transistors of the DAC and the bias, which feed vring."""
    found = []
    for instance, nets, subckt in ring_instances():
        if subckt in ("fine_dac", "bias"):
            found += [f"n.xring.{instance}.{device}" for device, _, _ in subckt_devices(subckt)[1]]
    if not found:
        raise NoiseError("no DAC or bias devices in the ring")
    return found


def read_table(path, columns):
    """Columns of a wrdata file written with a header line; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise NoiseError(f"{path}: no data rows")
    names = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: unparsable number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: rows do not match the header")
    result = {"frequency": data[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise NoiseError(f"{path}: no column {column}")
        result[column] = data[:, names.index(column.lower())]
    if np.any(np.diff(result["frequency"]) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    return result


def split_noise(table, devices, f0):
    """White PSD at f0, and white and flicker PSDs over the sweep, of each device, from its
    .noise contributions (total and 1overf densities, in units per root hertz)."""
    freq = table["frequency"]
    white, slow, flicker = {}, {}, {}
    for device in devices:
        total = table[f"onoise_{device}"]**2
        flicker[device] = table[f"onoise_{device}_1overf"]**2
        slow[device] = np.maximum(total - flicker[device], 0.0)
        white[device] = float(interpolate_loglog(freq, slow[device], np.array([f0]))[0])
    return white, slow, flicker


# ngspice runs

def noise_columns(devices):
    columns = ["onoise_spectrum"]
    for device in devices:
        columns += [f"onoise_{device}", f"onoise_{device}_1overf"]
    return columns


def write_lines(name, columns, chunk=40):
    """wrdata commands for the columns, split so that no control line grows too long."""
    lines = []
    for start in range(0, len(columns), chunk):
        part = " ".join(columns[start:start + chunk])
        lines.append(f"wrdata {name}_{start // chunk}.txt {part}")
    return lines


def read_chunks(folder, name, columns, chunk=40):
    table = {}
    for start in range(0, len(columns), chunk):
        part = read_table(Path(folder) / f"{name}_{start // chunk}.txt",
                          columns[start:start + chunk])
        if "frequency" in table and not np.allclose(part["frequency"], table["frequency"]):
            raise NoiseError(f"{name}: the chunks have different frequencies")
        table.update(part)
    return table


def run_noise(sim, name, deck, analyses):
    """Run a deck of .noise analyses and return its log.

    The operating point of a bias point reached by alter starts from the one before, and its first
    Newton step can hit a singular pivot on a device's thermal node before gmin stepping
    converges. Such a warning is counted, and the run is judged by its analyses instead: every
    one must finish on the sparse solver, since KLU breaks .noise.
    """
    path = sim.folder / f"{name}.sp"
    path.write_text(deck)
    print(f"  ngspice {name} ...", flush=True)
    begin = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=sim.folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    sim.seconds[name] = time.time() - begin
    log = result.stdout
    (sim.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"{name}: ngspice exit {result.returncode}")
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(error|fatal)|aborted|timestep too small|no convergence", line,
                           re.IGNORECASE)]
    if errors:
        raise NoiseError(f"{name}: {errors[0].strip()}")
    if "bench_done" not in log:
        raise NoiseError(f"{name}: the run did not reach its end")
    finished = len(re.findall(r"^ Reference value", log, re.MULTILINE))
    solvers = re.findall(r"^Using (\S+)", log, re.MULTILINE)
    if finished < analyses or any(solver != "SPARSE" for solver in solvers):
        raise NoiseError(f"{name}: {finished} of {analyses} .noise analyses finished on "
                         f"{', '.join(sorted(set(solvers))) or 'no solver'}")
    pivots = len(re.findall(r"singular matrix", log))
    print(f"  ngspice {name} done in {sim.seconds[name]:.1f} s"
          + (f" ({pivots} singular first Newton steps retried by gmin stepping)" if pivots else ""),
          flush=True)
    return log


class Mode:
    """One operating mode of the budget: its target, ratio and per-cycle correction."""

    def __init__(self, name, target, ratio, beta, beta_source):
        self.name, self.target, self.ratio = name, target, ratio
        self.beta, self.beta_source = check_beta(beta), beta_source


def ring_deck(sim, title, band, fine, ramp=True):
    """The ring with its pair loads as the bands bench builds it, at static codes, its supply
    ramped for a transient or steady for an operating point."""
    vdd = sim.corner["vdd"]
    lines = bands.ring_deck(sim, title)
    if not ramp:
        lines = ["Vdd vdd 0 DC {vdd}" if line.startswith("Vdd vdd 0 PWL") else line
                 for line in lines]
        if "Vdd vdd 0 DC {vdd}" not in lines:
            raise NoiseError("the ring deck has no supply ramp to hold steady")
    lines += [f"Vband{k} band{k}_n_in 0 {0 if (band >> k) & 1 else vdd}" for k in range(BAND_BITS)]
    lines += bands.fine_sources(fine, vdd)
    return lines


def ring_transient(sim, name, lines, probes, stop, step):
    """Run a ring deck from its .ic with trap at the given ceiling and read its probes."""
    lines = lines + [ring_ic(sim.corner["vdd"]).replace("xtop.xring", "xring"),
                     ".options method=trap", f".tran 1p {stop:.6e} 0 {step:.3e} uic",
                     ".control", "set wr_singlescale", "set wr_vecnames",
                     "save " + " ".join(probes), "run", f"wrdata {name}.txt " + " ".join(probes),
                     "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(lines))
    return read_run(sim, name, probes, stop)


def free_period(sim, mode, band, fine, guess):
    """Period of the free-running ring at the codes, which places the kicks."""
    name = f"free_{mode.name}"
    probes = ["v(xring.p0)", "v(xring.p6)"]
    lines = ring_deck(sim, f"free-running ring {mode.name}", band, fine)
    data = ring_transient(sim, name, lines, probes, FREE_STOP, guess / STEPS_PER_CYCLE)
    rising = measure.diff_crossings(data["time"], data["v(xring.p0)"], data["v(xring.p6)"], "rise")
    settled = rising[rising > FREE_SETTLE]
    if settled.size < 3:
        raise NoiseError(f"{name}: the ring did not oscillate")
    return 1 / measure.frequency(settled)


def kicked_run(sim, mode, band, fine, period_guess):
    """One transient of the free-running ring with every kick; returns the waveforms and plan."""
    plan, stop = kick_plan(period_guess)
    lines = ring_deck(sim, f"ISF kicks {mode.name}", band, fine)
    for node in ("p0", "vring"):
        points = ["0 0"]
        for kind, charge, at in plan:
            if kind == node:
                peak = 2 * charge / KICK_WIDTH
                points += [f"{at - KICK_WIDTH / 2:.6e} 0", f"{at:.6e} {peak:.6e}",
                           f"{at + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"Ikick_{node} 0 xring.{node} PWL(" + " ".join(points) + ")")
    probes = [f"v(xring.p{k})" for k in range(NODES)] + [
        "v(xring.vring)", "v(xring.xt0.amp)", "v(xring.xt0.mid)", "v(tap0)"]
    data = ring_transient(sim, f"kicks_{mode.name}", lines, probes, stop,
                          period_guess / STEPS_PER_CYCLE)
    return data, plan, stop


def isf(data, plan, stop, period_guess, log):
    """ISF of p0 and of vring in rad/C at every kick, and the local period."""
    t = data["time"]
    kinds = []
    for pair in range(PAIRS):
        for direction in ("rise", "fall"):
            kinds.append(measure.diff_crossings(t, data[f"v(xring.p{pair})"],
                                                data[f"v(xring.p{pair + PAIRS})"], direction))
    start = FIRST_KICK - 3 * period_guess
    kicks = np.array([at for _, _, at in plan])
    phases, shifts, spreads, periods = kick_shifts(kinds, kicks, period_guess, start, stop)
    period = float(np.median(periods))
    gammas = TWO_PI * shifts / periods / np.array([charge for _, charge, _ in plan])
    nodes = np.array([node for node, _, _ in plan])
    ratios = linearity(gammas, nodes)
    log(f"  linearity: {KICK_CHARGE * 2e15:.0f} fC kicks moved the ring by "
        + ", ".join(f"{ratio:.3f}" for ratio in ratios)
        + f" of twice what {KICK_CHARGE * 1e15:.0f} fC did at the same phase")
    worst = float(ratios[np.argmax(np.abs(ratios - 1))])
    if abs(worst - 1) > LINEAR_TOLERANCE:
        raise NoiseError(f"the kicks are not linear: a double kick moved the ring by {worst:.3f} "
                         "of twice a single one")
    grid = np.linspace(0, TWO_PI, 720, endpoint=False)
    for node in ("p0", "vring"):
        chosen = nodes == node
        dense = periodic_interp(phases[chosen], gammas[chosen], grid)
        log(f"  ISF of {node} from {int(np.sum(chosen))} kicks: mean {np.mean(dense):.3e}, rms "
            f"{np.sqrt(np.mean(dense**2)):.3e}, from {np.min(gammas[chosen]):.3e} to "
            f"{np.max(gammas[chosen]):.3e} rad/C, largest spread over the crossing kinds "
            f"{np.max(spreads[chosen]) * 1e12:.3f} ps")
    return period, phases, gammas, nodes


def linearity(gammas, nodes, strong=1 / 3):
    """ISF of each double kick over that of the single kick before it at the same phase, where
    the single one is over strong of the largest at p0."""
    gammas = np.asarray(gammas, dtype=float)
    largest = np.max(np.abs(gammas[np.asarray(nodes) == "p0"]))
    ratios = [gammas[k] / gammas[k - 1] for k in DOUBLE_KICKS
              if k < gammas.size and abs(gammas[k - 1]) > strong * largest]
    if not ratios:
        raise NoiseError("no double kick met the ISF strong enough to check linearity")
    return np.array(ratios)


def periodic_interp(phases, values, theta):
    """Linear interpolation over one cycle, wrapping at 2 pi."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise ValueError("need at least two phases, one value each")
    order = np.argsort(phases % TWO_PI)
    x, y = phases[order] % TWO_PI, values[order]
    x = np.concatenate([[x[-1] - TWO_PI], x, [x[0] + TWO_PI]])
    y = np.concatenate([[y[-1]], y, [y[0]]])
    return np.interp(np.asarray(theta, dtype=float) % TWO_PI, x, y)


def bias_points(data, period, first_kick):
    """Ring phase and node voltages at BIAS_POINTS instants of the last cycle before the kicks."""
    t = data["time"]
    rising = measure.diff_crossings(t, data["v(xring.p0)"], data["v(xring.p6)"], "rise")
    before = rising[rising < first_kick - 1.2 * period]
    if before.size == 0:
        raise NoiseError("no pair-0 crossing before the first kick")
    instants = before[-1] + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    probes = [f"v(xring.p{k})" for k in range(NODES)] + ["v(xring.vring)"]
    voltages = np.array([[np.interp(at, t, data[probe]) for probe in probes] for at in instants])
    return TWO_PI * np.arange(BIAS_POINTS) / BIAS_POINTS, voltages, before[-1]


# .noise refers its input to a source with an AC value, which no other source here has
NOISE_INPUT = ["Vnoise_input noise_input 0 DC 0 AC 1", "Rnoise_input noise_input 0 1k"]


def holders(voltages):
    lines = list(NOISE_INPUT)
    lines += [f"Vhold{k} xring.p{k} 0 DC {voltages[k]:.6f}" for k in range(NODES)]
    lines.append(f"Vholdvr xring.vring 0 DC {voltages[NODES]:.6f}")
    return lines


def bias_noise(sim, mode, band, fine, voltages, f0):
    """Node noise currents of p0 and vring at every bias point, by .noise with both held."""
    ring = node_devices("p0")
    supply = supply_devices()
    ring_names = [name for name, _ in ring]
    name = f"bias_{mode.name}"
    lines = ring_deck(sim, f"node noise at bias points {mode.name}", band, fine, ramp=False)
    lines += holders(voltages[0])
    lines += ["Hsense_p0 sense_p0 0 Vhold0 1", "Hsense_vr sense_vr 0 Vholdvr 1",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    ring_columns, supply_columns = noise_columns(ring_names), noise_columns(supply)
    for j, row in enumerate(voltages):
        lines += ["reset"]
        lines += [f"alter vhold{k} dc = {row[k]:.6f}" for k in range(NODES)]
        lines += [f"alter vholdvr dc = {row[NODES]:.6f}",
                  f"noise v(sense_p0) vnoise_input {RING_SWEEP} 1", f"setplot noise{4 * j + 1}"]
        lines += write_lines(f"{name}_p0_{j}", ring_columns)
        lines += [f"noise v(sense_vr) vnoise_input {RING_SWEEP} 1", f"setplot noise{4 * j + 3}"]
        lines += write_lines(f"{name}_vr_{j}", supply_columns)
    lines += ["echo bench_done", "quit", ".endc", ".end", ""]
    run_noise(sim, name, "\n".join(lines), 2 * len(voltages))

    points = []
    for j in range(len(voltages)):
        p0 = read_chunks(sim.folder, f"{name}_p0_{j}", ring_columns)
        vring = read_chunks(sim.folder, f"{name}_vr_{j}", supply_columns)
        ring_white, ring_slow, ring_flicker = split_noise(p0, ring_names, f0)
        supply_white, supply_slow, supply_flicker = split_noise(vring, supply, f0)
        listed = sum(p0[f"onoise_{device}"]**2 for device in ring_names)
        rest = np.maximum(p0["onoise_spectrum"]**2 - listed, 0.0)
        points.append({"freq": p0["frequency"], "ring_white": ring_white,
                       "ring_slow": ring_slow, "ring_flicker": ring_flicker,
                       "supply_white": supply_white, "supply_slow": supply_slow,
                       "supply_flicker": supply_flicker,
                       "rest": float(interpolate_loglog(p0["frequency"], rest, np.array([f0]))[0]),
                       "p0_total": float(interpolate_loglog(p0["frequency"],
                                                            p0["onoise_spectrum"]**2,
                                                            np.array([f0]))[0])})
    return ring, supply, points


def stage_noise(sim, name, base, holds, sweep_node, output, devices, vdd, span=(0.0, 1.0),
                level=0.5):
    """Output noise density of one stage's devices, its input held where its output crosses
    level (a share of vdd), searched over span (shares of vdd)."""
    lines = list(base) + NOISE_INPUT
    for node, value in holds.items():
        lines.append(f"Vhold_{safe(node)} {node} 0 DC {value:.6f}")
    source = f"vhold_{safe(sweep_node)}"
    lines.append(f"Vhold_{safe(sweep_node)} {sweep_node} 0 DC {vdd / 2:.6f}")
    columns = noise_columns(devices)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc {source} {span[0] * vdd:.4f} {span[1] * vdd:.4f} 0.002",
              f"meas dc stage_input when v({output})={level * vdd:.6f}",
              "echo stage_input = $&stage_input",
              f"alter {source} dc = $&stage_input",
              f"noise v({output}) vnoise_input {EDGE_SWEEP} 1", "setplot noise1"]
    lines += write_lines(name, columns)
    lines += ["echo bench_done", "quit", ".endc", ".end", ""]
    log = run_noise(sim, name, "\n".join(lines), 1)
    found = re.search(r"^stage_input = (\S+)", log, re.MULTILINE)
    try:
        level = float(found.group(1)) if found else math.nan
    except ValueError:
        level = math.nan
    if not 0 <= level <= vdd:
        raise NoiseError(f"{name}: no input level puts {output} at {level:.2f} vdd")
    table = read_chunks(sim.folder, name, columns)
    density = sum(table[f"onoise_{device}"]**2 for device in devices)
    return table["frequency"], density


def safe(node):
    return re.sub(r"[^a-z0-9]", "_", node.lower())


def edge_deck(sim, f0):
    """Injection path and output buffer with real edges: the reference into pulse_gen and
    phase_sel, injection on at pair 0, and a clock at f0 through a kit inverter into out_buf."""
    vdd = sim.corner["vdd"]
    period = 1 / REF_HZ
    high = period / 2 - 20e-12
    clock = 1 / f0
    return [
        f"* injection path and output buffer at {f0 / 1e9:.3f} GHz",
        f".include {sim.corner['header']}",
        f".include {sim.corner['netlist']}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vsrc src 0 DC 0 PULSE(0 {vdd} 0.3n 20p 20p {high:.6e} {period:.6e})",
        "xsrc vss vdd src ref_in INVx1_ASAP7_75t_R",
        "Cref_in ref_in vss {cwire}",
        "xrf0 vss vdd ref_in ref_n INVx2_ASAP7_75t_R",
        "xrf1 vss vdd ref_n ref INVx2_ASAP7_75t_R",
        "Cref_n ref_n vss {cwire}",
        "Cref ref vss {cwire}",
        "Vlow low 0 0",
        f"Vhigh high 0 {vdd}",
        "xg vss vdd low inj_gate INVx1_ASAP7_75t_R",
        "xw0 vss vdd high pw0 INVx1_ASAP7_75t_R",
        "xw1 vss vdd low pw1 INVx1_ASAP7_75t_R",
        "xe0 vss vdd low en0 INVx1_ASAP7_75t_R",
        *[f"xe{k} vss vdd high en{k} INVx1_ASAP7_75t_R" for k in range(1, PAIRS)],
        *[f"C{net} {net} vss {{cwire}}" for net in
          ("inj_gate", "pw0", "pw1", *[f"en{k}" for k in range(PAIRS)])],
        "xpg ref inj_gate pw0 pw1 pulse vdd vss pulse_gen",
        "xps pulse en0 en1 en2 en3 en4 en5 g0 g1 g2 g3 g4 g5 strobe vdd vss phase_sel",
        # the switches sit across pairs near their common mode
        f"Vcm_a cm_a 0 {0.27 * vdd:.4f}",
        f"Vcm_b cm_b 0 {0.25 * vdd:.4f}",
        *[f"xi{k} cm_a cm_b g{k} vss inj_switch" for k in range(PAIRS)],
        "Cstrobe strobe vss {6*cwire}",
        f"Vclk clk_src 0 DC 0 PULSE(0 {vdd} 0.2n 10p 10p {clock / 2 - 10e-12:.6e} {clock:.6e})",
        "xclk vss vdd clk_src mux_out INVx2_ASAP7_75t_R",
        "Cmux_out mux_out vss {cwire}",
        "xout mux_out clk_out vdd vss out_buf",
        "Cload clk_out vss {50f*cscale}",
    ]


# Stages of the output buffer and the injection path's leading edge: held input, output,
# devices, and any node held at a fixed level
OUT_STAGES = [
    ("mux_out", "xout.mid1", ["nmp1", "nmn1"], {}),
    ("xout.mid1", "xout.mid2", ["nmp2", "nmn2"], {}),
    ("xout.mid2", "xout.mid3", ["nmp3", "nmn3"], {}),
    ("xout.mid3", "clk_out", ["nmp4", "nmn4"], {}),
]
INJECTION_STAGES = [
    ("ref", "xpg.refb", ["xpg", "nmp_rx1", "nmn_rx1"], {}),
    ("xpg.refb", "xpg.refi", ["xpg", "nmp_rx2", "nmn_rx2"], {}),
    ("xpg.refi", "xpg.pulse_n", ["xpg", "nmp_c1", "nmp_c2", "nmp_c3", "nmn_c1", "nmn_c2",
                                 "nmn_c3"],
     {"xpg.dly_b": "vdd", "xpg.gate_en": "vdd", "xpg.gate_n": 0.0}),
    ("xpg.pulse_n", "pulse", ["xpg", "nmp_out", "nmn_out"], {}),
    ("pulse", "xps.gb0", ["xps", "nmp_a0", "nmp_b0", "nmn_a0", "nmn_b0"], {}),
    ("xps.gb0", "g0", ["xps", "nmp_o0", "nmn_o0"], {}),
]
# refi also clocks the retiming flip-flop, whose latches fold the DC sweep between 0.485 and
# 0.5 vdd, just where the combiner's output crosses vdd/2. The combiner is therefore read below
# the fold, where its output is at 0.7 vdd and still on its steep edge, with its slew there. The
# flip-flop's output is held too, since a fresh operating point in the fold does not converge.
SPANS = {"xpg.pulse_n": (0.0, 0.483)}
LEVELS = {"xpg.pulse_n": 0.7}
TAP_STAGES = [
    ("xring.p0", "xring.xt0.amp", ["nminp", "nminn", "nmdiode", "nmcopy"]),
    ("xring.xt0.amp", "xring.xt0.mid", ["nmp1", "nmn1"]),
    ("xring.xt0.mid", "tap0", ["nmp2", "nmn2"]),
]


def edge_slews(sim, f0, windows):
    """Slew at vdd/2 of each node in the edge deck's transient, inside its time window."""
    vdd = sim.corner["vdd"]
    stop = EDGE_STOP
    name = "edges"
    nodes = list(windows)
    probes = [f"v({node})" for node in nodes]
    lines = edge_deck(sim, f0) + [
        ".options method=trap", f".tran 1p {stop:.6e} 0 1e-12",
        ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes), "run",
        f"wrdata {name}.txt " + " ".join(probes), "echo bench_done", "quit", ".endc", ".end", ""]
    sim.run(name, "\n".join(lines))
    data = read_run(sim, name, probes, stop)
    t = data["time"]
    slews = {}
    for node, probe in zip(nodes, probes):
        window = (t > windows[node][0]) & (t < windows[node][1])
        slews[node] = edge_slew(t[window], data[probe][window], LEVELS.get(node, 0.5) * vdd)
    return slews


def timing_psd(stages, slews, rate, df):
    """Edge timing PSD (s^2/Hz) at the offsets from each stage's output noise over its slew."""
    total = np.zeros(np.shape(df))
    for output, (freq, density) in stages.items():
        total += sampled_psd(freq, density, rate, df) / slews[output]**2
    return total


def edge_terms(sim, mode, f0, df):
    """Timing PSD of the output buffer (read at f0) and the injection path's leading edge (read
    at 400 MHz), each with its stages' rms jitter."""
    vdd = sim.corner["vdd"]
    base = edge_deck(sim, f0)

    # The source's falling edge at 1.55 ns is the reference's rising edge, which fires the pulse.
    windows = {stage[1]: (1.0e-9, EDGE_STOP) for stage in OUT_STAGES}
    windows.update({stage[1]: (1.3e-9, EDGE_STOP) for stage in INJECTION_STAGES})
    slews = edge_slews(sim, f0, windows)
    results = {}
    for group, stages, rate in (("out_buf", OUT_STAGES, f0),
                                ("injection", INJECTION_STAGES, REF_HZ)):
        found = {}
        for index, (held, output, devices, fixed) in enumerate(stages):
            if group == "out_buf":
                names = [f"n.xout.{device}" for device in devices]
            else:
                names = [f"n.{devices[0]}.{device}" for device in devices[1:]]
            holds = {node: vdd if level == "vdd" else level for node, level in fixed.items()}
            found[output] = stage_noise(sim, f"{group}_stage{index}", base, holds, held, output,
                                        names, vdd, SPANS.get(output, (0.0, 1.0)),
                                        LEVELS.get(output, 0.5))
        results[group] = (timing_psd(found, slews, rate, df), found, slews)
    return results


def tap_terms(sim, mode, band, fine, voltages, data, df, f0):
    """Timing PSD of the tap buffer of pair 0, read once a ring cycle."""
    vdd = sim.corner["vdd"]
    t = data["time"]
    settled = t > FIRST_KICK / 2
    probes = {"xring.xt0.amp": "v(xring.xt0.amp)", "xring.xt0.mid": "v(xring.xt0.mid)",
              "tap0": "v(tap0)"}
    slews = {node: edge_slew(t[settled], data[probe][settled], vdd / 2)
             for node, probe in probes.items()}
    base = ring_deck(sim, f"tap buffer noise {mode.name}", band, fine, ramp=False)
    fixed = {f"xring.p{k}": voltages[k] for k in range(NODES)}
    fixed["xring.vring"] = voltages[NODES]
    found = {}
    for index, (held, output, devices) in enumerate(TAP_STAGES):
        names = [f"n.xring.xt0.{device}" for device in devices]
        holds = {node: level for node, level in fixed.items() if node != held}
        found[output] = stage_noise(sim, f"tap_stage{index}", base, holds, held, output, names,
                                    vdd)
    return timing_psd(found, slews, f0, df), found, slews


def mode_budget(sim, mode, codes, log):
    """Every term of one mode's budget, its rms jitter over the band and the PSDs.

    codes holds the band, the fine code and their free-running frequency on transistors, or None
    where that is not measured yet, which then costs a short free run.
    """
    band, fine, measured = codes
    if measured is None:
        period_guess = free_period(sim, mode, band, fine, 1 / mode.target)
        source = "free run"
    else:
        period_guess, source = 1 / measured, "the bench's table"
    log(f"{mode.name}: ISF kicks at band {band}, fine {fine}, free-running at "
        f"{1e-9 / period_guess:.4f} GHz ({source})")
    data, plan, stop = kicked_run(sim, mode, band, fine, period_guess)
    period, phases, gammas, nodes = isf(data, plan, stop, period_guess, log)

    # In lock the ring runs at the target, where its phase turns into time.
    f0 = mode.target
    log(f"  free-running {1e-9 / period:.4f} GHz in the kicked run; the jitter is read at "
        f"{f0 / 1e9:.4f} GHz")
    theta, voltages, _ = bias_points(data, period, plan[0][2])
    ring, supply_names, points = bias_noise(sim, mode, band, fine, voltages, f0)
    df = band_grid()
    gamma_p0 = periodic_interp(phases[nodes == "p0"], gammas[nodes == "p0"], theta)
    gamma_vr = periodic_interp(phases[nodes == "vring"], gammas[nodes == "vring"], theta)

    # ring devices at p0, every node alike by the ring's symmetry
    log(f"  ring devices: the ISF and device noise of p0 stand for all {NODES} nodes, which the "
        "ring's symmetry puts 30 degrees apart")
    ring_psd = np.zeros(df.size)
    for device, to_vring in ring:
        weight = gamma_p0 - gamma_vr if to_vring else gamma_p0
        white = np.array([point["ring_white"][device] for point in points])
        flicker, slow = (np.array([interpolate_loglog(point["freq"], point[key][device], df)
                                   for point in points])
                         for key in ("ring_flicker", "ring_slow"))
        ring_psd += NODES * phase_psd(weight, white, flicker, df, slow)
    rest = np.array([point["rest"] for point in points])
    ring_psd += NODES * phase_psd(gamma_p0, rest, np.zeros((theta.size, df.size)), df)

    # DAC and bias into vring, with the bias's own share
    dac_psd = np.zeros(df.size)
    bias_psd = np.zeros(df.size)
    for device in supply_names:
        white = np.array([point["supply_white"][device] for point in points])
        flicker, slow = (np.array([interpolate_loglog(point["freq"], point[key][device], df)
                                   for point in points])
                         for key in ("supply_flicker", "supply_slow"))
        term = phase_psd(gamma_vr, white, flicker, df, slow)
        dac_psd += term
        if ".xbias." in device:
            bias_psd += term

    # buffers and the injection path as edge timing
    tap_psd, _, tap_slews = tap_terms(sim, mode, band, fine, voltages[0], data, df, f0)
    edges = edge_terms(sim, mode, f0, df)
    out_psd = edges["out_buf"][0]
    inj_psd = edges["injection"][0]
    scale = (TWO_PI * f0)**2
    high = ring_shaping(df, mode.beta)
    low = reference_shaping(df, mode.beta)
    psd = {"ring": ring_psd * high, "dac": dac_psd * high,
           "buffers": scale * (tap_psd + out_psd), "injection": scale * inj_psd * low,
           "reference": reference_psd(df, mode.ratio) * low}
    psd["total"] = sum(psd[source] for source in SOURCES)
    sigma = {source: jitter_ps(df, psd[source], f0) for source in (*SOURCES, "total")}
    unshaped = {"ring": jitter_ps(df, ring_psd, f0), "dac": jitter_ps(df, dac_psd, f0)}
    slews = {**tap_slews, **edges["out_buf"][2]}
    log(f"  tap and output buffer slews at vdd/2: " + ", ".join(
        f"{node} {slews[node] * 1e-9:.2f} V/ns"
        for node in [stage[1] for stage in TAP_STAGES] + [stage[1] for stage in OUT_STAGES]))
    log(f"  without the injection's shaping the ring devices give {unshaped['ring']:.2f} ps and "
        f"the DAC and bias {unshaped['dac']:.2f} ps over the band")
    log(f"  of the DAC and bias term, the bias devices' noise mirrored through vbp gives "
        f"{jitter_ps(df, bias_psd * high, f0):.2f} ps and the DAC's own devices "
        f"{jitter_ps(df, (dac_psd - bias_psd) * high, f0):.2f} ps")
    return {"f0": f0, "df": df, "psd": psd, "sigma": sigma, "band": band, "fine": fine,
            "isf": {"phase": phases.tolist(), "gamma": gammas.tolist(), "node": nodes.tolist()}}


def budget(sim_factory, modes, codes, log=print):
    """Both modes side by side, one worker and one run folder each."""
    begin = time.time()
    lines = {mode.name: [] for mode in modes}

    def run(mode):
        sim = sim_factory(mode.name)
        return mode_budget(sim, mode, codes[mode.name], lines[mode.name].append), sim

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {mode.name: pool.submit(run, mode) for mode in modes}
        results = {}
        for mode in modes:
            try:
                results[mode.name] = futures[mode.name].result()
            finally:
                for line in lines[mode.name]:
                    log(line)
    seconds = sum(sum(sim.seconds.values()) for _, sim in results.values())
    return {name: result for name, (result, _) in results.items()}, seconds, time.time() - begin


def report(results, modes, log=print):
    """Terms by source for each mode, the two rows, and what the estimate leaves out."""
    log("random jitter, 1 to 200 MHz, estimated from the ISF of kicked transients and .noise "
        "device noise at bias points of the cycle (ngspice devices are silent in transient, so "
        "this is an estimate, not a simulated jitter)")
    for mode in modes:
        result = results[mode.name]
        plan = PLAN.get(mode.name, {})
        log(f"  {mode.name} at {result['f0'] / 1e9:.4f} GHz, ratio {mode.ratio:g}, beta "
            f"{mode.beta:.3f} ({mode.beta_source})")
        for source in (*SOURCES, "total"):
            budgeted = f", budget {plan[source]:.1f}" if source in plan else ""
            log(f"    {LABELS[source]:24s} {result['sigma'][source]:6.3f} ps rms{budgeted}")
    log("  not included: " + "; ".join(NOT_INCLUDED))
    for mode in modes:
        for source in SOURCES:
            log(f"noise_{mode.name}_{source}_ps = {results[mode.name]['sigma'][source]:.3f}")
    for mode in modes:
        log(f"jitter_{mode.name}_ps = {results[mode.name]['sigma']['total']:.3f} "
            "(estimate from ISF and device noise)")


def write_json(path, results, modes):
    """PSDs by source as SSB phase noise, dBc/Hz, for the plot."""
    content = {"about": "estimate from the ISF of kicked transients and .noise device noise, "
                        "model bench at the typical corner", "modes": {}}
    for mode in modes:
        result = results[mode.name]
        content["modes"][mode.name] = {
            "f0_hz": result["f0"], "ratio": mode.ratio, "beta": mode.beta,
            "offset_hz": result["df"].tolist(),
            "ssb_dbc_hz": {source: (10 * np.log10(result["psd"][source] / 2)).tolist()
                           for source in (*SOURCES, "total")},
            "sigma_ps": result["sigma"], "isf": result["isf"]}
    Path(path).write_text(json.dumps(content, indent=1))
