"""Band table, supply sensitivity and band search of the ring with its pair loads"""

import subprocess
from pathlib import Path

import numpy as np

import measure
from simulator import BAND_BITS, FINE_BITS, FINE_TOP, ROOT, BenchError, read_run, ring_ic

PAIRS = 6
TOP_BAND = 2**BAND_BITS - 1
MIDDLE = 2**(FINE_BITS - 1)

# Time step and segment lengths, in ring cycles and margins
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.05
SETTLE_CYCLES = 0.75
MEASURE_CYCLES = 1.15
MINIMUM_SAMPLES = 1
SUPPLY_CYCLES = 4
GROUP_RATIO = 1.5
LENGTH_MARGIN = 1.05
FIT_BANDS = 16
SWITCH_TIME = 20e-12

# Steps over 10 ps end in a collapsed time step within a few nanoseconds (seen from 12 ps at
# typical), so the slow bands run at the ceiling with more than 50 steps a cycle.
MAX_STEP = 10e-12

# The bias and DAC take about 1 ns to come within 0.1 % after the supply ramp. Band 0, which
# sets the highest frequency, is measured alone first at a step that suits every corner, and the
# next group assumes a period that doubles every five bands until a slope has been measured.
START_TIME = 1.0e-9
SEED_STEP = 2e-12
SEED_LENGTH = 1.8e-9
SEED_SETTLE = 1.2e-9
FIRST_SLOPE = 0.2

# Band search in the control logic, on the measured table
FIRST_RATIO = 24
LAST_RATIO = 40
REF_HZ = 400e6
LOGIC = ["ocafracmult_ctrl.sv", "regs.sv", "fcount.sv", "track.sv", "crossing_decode.sv",
         "lockdet.sv", "refmon.sv", "seq.sv"]
DIVIDER_PERIODS = 8


def ring_deck(sim, title, vdd_scale=1.0):
    """The ring with its pair loads, injection and strobe off."""
    supply = "{vdd}" if vdd_scale == 1.0 else f"{{vdd*{vdd_scale}}}"
    lines = [
        f"* {title}",
        f".include {sim.corner['header']}",
        f".include {sim.corner['netlist']}",
        f".include {ROOT / 'spice/ring.sp'}",
        f"Vdd vdd 0 PWL(0 0 100p {supply})",
        "Vss vss 0 0",
        "Voff off 0 0",
        "xring band0 band1 band2 band3 band4 band5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9",
        "+ off off off off off off off samp0 samp1 samp2 samp3 samp4 samp5 tap0 vdd vss ring",
        "Ct0 tap0 vss {1.5f*cscale}",
    ]
    for k in range(BAND_BITS):
        lines += [f"xb{k} vss vdd band{k}_n_in band{k} INVx3_ASAP7_75t_R", f"Cwb{k} band{k} vss {{cwire}}"]

    # The fine code is static, so it drives the DAC gates without kit inverters to save devices.
    for k in range(FINE_BITS):
        lines += [f"Cwf{k} fn{k} vss {{cwire}}"]
    for k in range(PAIRS):
        lines += [f"xl{k} vss vdd samp{k} samp{k}_n INVx1_ASAP7_75t_R", f"Cwl{k} samp{k}_n vss {{cwire}}"]
    return lines


def band_pwl(bit, bands, starts, vdd):
    """One band bit, driven as its complement, stepping at every segment start."""
    points = []
    for index, band in enumerate(bands):
        level = 0 if (band >> bit) & 1 else vdd
        begin = starts[index] + (SWITCH_TIME if index else 0.0)
        points += [f"{begin:.6e} {level}", f"{starts[index + 1]:.6e} {level}"]
    return f"Vband{bit} band{bit}_n_in 0 PWL(" + " ".join(points) + ")"


def fine_sources(fine, vdd):
    """Static fine code on the DAC switch gates, active low."""
    return [f"Vfn{k} fn{k} 0 {0 if (fine >> k) & 1 else vdd}" for k in range(FINE_BITS)]


def segment_periods(time, waves, starts, settles):
    """Mean ring period and its sample count in every segment, from all twelve crossings."""
    edges = []
    for pair in range(PAIRS):
        for direction in ("rise", "fall"):
            edges.append(measure.diff_crossings(time, waves[pair], waves[pair + PAIRS], direction))
    result = []
    for index, settle in enumerate(settles):
        span, count = 0.0, 0
        for series in edges:
            inside = series[(series > starts[index] + settle) & (series < starts[index + 1])]
            if inside.size >= 2:
                span += inside[-1] - inside[0]
                count += inside.size - 1
        result.append((span / count if count else np.nan, count))
    return result


def sweep(sim, name, fine, segments, step, vdd_scale=1.0):
    """Step the band code through (band, length, settle) segments; periods and the step used."""
    vdd = sim.corner["vdd"]
    bands = [segment[0] for segment in segments]
    starts = np.concatenate([[0.0], np.cumsum([segment[1] for segment in segments])])
    settles = [segment[2] for segment in segments]
    stop = starts[-1]
    probes = [f"v(xring.p{k})" for k in range(2 * PAIRS)]

    # run, once more at half the step if the time step collapses
    for attempt in range(2):
        deck = ring_deck(sim, f"band sweep {name}", vdd_scale)
        deck += [band_pwl(k, bands, starts, vdd) for k in range(BAND_BITS)]
        deck += fine_sources(fine, vdd)
        deck += [ring_ic(vdd).replace("xtop.xring", "xring"),
                 f".tran 1p {stop:.6e} 0 {step:.3e} uic",
                 ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
                 "run", f"wrdata {name}.txt " + " ".join(probes), "echo bench_done", "quit",
                 ".endc", ".end", ""]
        try:
            sim.run(name, "\n".join(deck))
            break
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or attempt:
                raise
            step /= 2
            print(f"  {name}: time step collapsed, running again at {step * 1e12:.2f} ps",
                  flush=True)

    # periods, checked for samples and steps a cycle
    data = read_run(sim, name, probes, stop)
    periods = segment_periods(data["time"], [data[probe] for probe in probes], starts, settles)
    for band, (period, count) in zip(bands, periods):
        if count < MINIMUM_SAMPLES:
            raise BenchError(f"{name}: band {band} gave {count} period samples")
        if period < step * STEPS_PER_CYCLE * 0.95:
            raise BenchError(f"{name}: band {band} ran {period / step:.0f} steps a cycle")
    return [period for period, _ in periods], step


class PeriodLine:
    """Ring period against band code at one fine code, from the bands measured so far."""

    def __init__(self):
        self.points = {}

    def add(self, band, period):
        self.points[band] = period

    def bounds(self, band):
        """Shortest and longest period to expect at a band above those measured."""
        codes = sorted(self.points)
        if len(codes) < 2:
            seed = self.points[codes[0]]
            return seed, seed * (1 + FIRST_SLOPE * (band - codes[0]))
        codes = np.array(codes[-FIT_BANDS:])
        values = np.array([self.points[code] for code in codes])
        slope, offset = np.polyfit(codes, values, 1)
        period = offset + slope * band
        return period, period


def fine_sweep(sim, fine):
    """Periods of every band at one fine code, one run a group of bands, fastest first."""
    label = "fine0" if fine == 0 else "fine_top"
    line = PeriodLine()

    # band 0 alone
    seed = [(0, SEED_LENGTH, SEED_SETTLE)]
    line.add(0, sweep(sim, f"{label}_band0", fine, seed, SEED_STEP)[0][0])

    # groups whose periods span at most GROUP_RATIO
    first = 1
    for _ in range(TOP_BAND):
        if first > TOP_BAND:
            break
        shortest = line.bounds(first)[0]
        last = first
        while last < TOP_BAND and line.bounds(last + 1)[1] <= GROUP_RATIO * shortest:
            last += 1
        segments = []
        for band in range(first, last + 1):
            period = line.bounds(band)[1] * LENGTH_MARGIN
            settle = SETTLE_CYCLES * period + (START_TIME if not segments else 0.0)
            segments.append((band, settle + MEASURE_CYCLES * period, settle))
        step = min(shortest / STEPS_PER_CYCLE / STEP_MARGIN, MAX_STEP)
        print(f"  {label}: bands {first} to {last} at a {step * 1e12:.2f} ps step", flush=True)
        periods, _ = sweep(sim, f"{label}_bands{first}", fine, segments, step)
        for band, period in zip(range(first, last + 1), periods):
            line.add(band, period)
        first = last + 1
    if len(line.points) != TOP_BAND + 1:
        raise BenchError(f"{label}: {len(line.points)} bands measured")
    return line.points


def supply_frequency(sim, name, period, vdd_scale, step=None, band=2**(BAND_BITS - 1),
                     fine=MIDDLE):
    """Ring frequency at one band and fine code (mid band and mid code unless given), and the
    step it was run at."""
    length = START_TIME + (SETTLE_CYCLES + SUPPLY_CYCLES) * period * LENGTH_MARGIN
    segment = [(band, length, START_TIME + SETTLE_CYCLES * period)]
    if step is None:
        step = min(period / STEPS_PER_CYCLE / STEP_MARGIN, MAX_STEP)
    periods, used = sweep(sim, name, fine, segment, step, vdd_scale)
    return 1 / periods[0], used


def one_step_frequencies(sim, runs, period, band):
    """Ring frequency of each (name, fine code, supply scale) run, every run at one time step.

    The step's own frequency error then cancels in their ratios. A run whose step collapses
    ends at a smaller one, and all of them run again at it.
    """
    step = None
    for _ in range(2):
        found, steps = {}, set()
        for name, fine, scale in runs:
            found[name], used = supply_frequency(sim, name, period, scale, step, band, fine)
            steps.add(used)
            step = min(steps)
        if len(steps) == 1:
            return found, step
    raise BenchError("the ring runs ended at different time steps")


def run_search(folder, table, window=0):
    """Run the logic's band and fine search on a band table for every ratio."""
    folder = Path(folder)
    path = folder / "band_table.txt"
    path.write_text("".join(f"{band} {low:.6e} {high:.6e}\n" for band, low, high in table))
    log = folder / "band_search.log"

    # build and run the testbench
    sources = [ROOT / "tests/rtl/band_search_tb.sv", *(ROOT / "rtl" / name for name in LOGIC)]
    print("  iverilog band_search_tb ...", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", "band_search_tb.vvp",
                            *map(str, sources)], cwd=folder, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + build.stdout.strip())
    print("  vvp band_search_tb ...", flush=True)
    result = subprocess.run(["vvp", "-n", "band_search_tb.vvp", f"+table={path.name}",
                             f"+window={window}"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or "$finish" not in result.stdout:
        raise BenchError(f"band search testbench failed (see {log})")

    # codes of every target and the fastest ring frequency on the way
    found = {}
    fastest = None
    for line in result.stdout.splitlines():
        words = line.split()
        fields = dict(word.split("=") for word in words if word.count("=") == 1 and word[0] != "=")
        if words and words[0] == "search" and "band" in fields:
            found[int(fields["ratio"])] = (int(fields["searched"]), int(fields["band"]),
                                           int(fields["fine"]), words[-1] == "failed")
        elif words and words[0] == "search_f_max_hz":
            fastest = float(words[-1])
    if fastest is None:
        raise BenchError(f"band search printed no fastest ring frequency (see {log})")
    return found, fastest


def search_margins(table, found):
    """Margin of every search to the nearer end of its chosen band, in % of its ratio's target."""
    ends = {band: (low, high) for band, low, high in table}
    rows = []
    for ratio, (searched, band, fine, failed) in sorted(found.items()):
        target = ratio / 4 * REF_HZ
        low, high = ends[band]
        rows.append((ratio, searched, band, fine, low, high,
                     min(target - low, high - target) / target * 100, failed))
    return rows


def check_searches(found):
    """Raise unless every target from FIRST_RATIO to LAST_RATIO has its own search, which must
    have run at that ratio and not failed."""
    problems = []
    for ratio in range(FIRST_RATIO, LAST_RATIO + 1):
        if ratio not in found:
            problems.append(f"{ratio}/4 has no search")
            continue
        searched, _, _, failed = found[ratio]
        if searched != ratio:
            problems.append(f"{ratio}/4 was searched at {searched}/4")
        if failed:
            problems.append(f"{ratio}/4 search failed")
    for ratio in sorted(set(found) - set(range(FIRST_RATIO, LAST_RATIO + 1))):
        problems.append(f"{ratio}/4 is not a target")
    if problems:
        raise BenchError("band search: " + ", ".join(problems))


def divider_check(sim, frequency):
    """Divide-by-8 from a supply ramp at the fastest frequency that the search ran the ring at."""
    period = 1 / frequency
    stop = 0.5e-9 + DIVIDER_PERIODS * 8 * period
    high = period / 2 - 20e-12
    ceiling = period / STEPS_PER_CYCLE
    deck = [
        "* divide-by-8 at the search's fastest ring frequency",
        f".include {sim.corner['header']}",
        f".include {sim.corner['netlist']}",
        "Vdd vdd 0 PWL(0 0 500p {vdd})",
        f"Vstimulus stimulus 0 PULSE(0 {{vdd}} 0 20p 20p {high:.6e} {period:.6e})",
        "xtap 0 vdd stimulus clk INVx1_ASAP7_75t_R",
        "Cclk clk 0 {cwire}",
        "xdivider clk div_clk vdd 0 div8",
        "xlogic 0 vdd div_clk logic_in INVx1_ASAP7_75t_R",
        "Cdiv_clk div_clk 0 {1f*cscale}",
        f".tran 1p {stop:.6e} 0 {ceiling:.3e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(div_clk)", "run",
        "wrdata search_div8.txt v(div_clk)", "echo bench_done", "quit", ".endc", ".end", "",
    ]

    # Run once more at half the ceiling where the step collapses. At twice the wire load the
    # step collapsed on the divider's input at typical.
    try:
        sim.run("search_div8", "\n".join(deck))
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"  search_div8: time step collapsed, running again at a "
              f"{ceiling / 2 * 1e12:.2f} ps ceiling", flush=True)
        deck = [f".tran 1p {stop:.6e} 0 {ceiling / 2:.3e} uic" if line.startswith(".tran") else line
                for line in deck]
        sim.run("search_div8", "\n".join(deck))
    data = read_run(sim, "search_div8", ["v(div_clk)"], stop)
    edges = measure.crossings(data["time"], data["v(div_clk)"], sim.corner["vdd"] / 2, "rise")

    # every divided period after the first three edges must be eight input periods
    periods = np.diff(edges[3:])
    right = periods.size >= 3 and np.all(np.abs(periods - 8 * period) < 0.1 * period)
    return int(right)


def bands_bench(sim):
    bottom = fine_sweep(sim, 0)
    top = fine_sweep(sim, FINE_TOP)
    table = [(band, 1 / bottom[band], 1 / top[band]) for band in range(TOP_BAND + 1)]

    # band table
    print("band f_fine0_ghz f_fine_top_ghz range_pct")
    for band, f_low, f_high in table:
        print(f"{band:4d} {f_low / 1e9:10.4f} {f_high / 1e9:10.4f} {(f_high / f_low - 1) * 100:8.2f}")
    overlap, pair = measure.band_overlap_pct(table)
    f_low, f_high = measure.band_ends(table)
    ranges = [(f_top / f_bottom - 1) * 100 for _, f_bottom, f_top in table]

    # supply sensitivity at mid band and mid code
    vdd = sim.corner["vdd"]
    half = 2**(BAND_BITS - 1)
    period = (bottom[half] + top[half]) / 2

    # Both supplies must run at one step, so that the step's own frequency error cancels.
    nominal, step = supply_frequency(sim, "supply_nom", period, 1.0)
    raised, used = supply_frequency(sim, "supply_up", period, 1.01, step)
    if used != step:
        nominal, step = supply_frequency(sim, "supply_nom", period, 1.0, used)
    if used != step:
        raise BenchError("the supply runs ended at different time steps")
    sensitivity = measure.supply_sensitivity(nominal, raised, vdd, vdd * 1.01)

    print(f"overlap_band = {min(pair)}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"fine_range_min_pct = {min(ranges):.2f}")
    print(f"bank_ratio = {table[0][2] / table[TOP_BAND][2]:.3f}")
    print(f"supply_sens = {sensitivity:.3f}")

    # band search of the logic on this table
    found, fastest = run_search(sim.folder, table)
    rows = search_margins(table, found)
    print("ratio/4  band  fine  fine range (GHz)  margin")
    for ratio, searched, band, fine, f_bottom, f_top, margin, failed in rows:
        notes = f"  searched at {searched}/4" if searched != ratio else ""
        notes += "  search failed" if failed else ""
        print(f"  {ratio}/4  band {band}  fine {fine}  {f_bottom / 1e9:.4f} to {f_top / 1e9:.4f}  "
              f"{margin:+.2f} %{notes}")

    # every target searched at its own ratio
    check_searches(found)
    divider = divider_check(sim, fastest)
    print(f"search_margin_pct = {min(row[6] for row in rows):.2f}")
    print(f"search_f_max_ghz = {fastest / 1e9:.4f}")
    print(f"search_div8_ok = {divider}")
