"""Logic bench"""

import json
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from simulator import (BAND_BITS, FINE_BITS, FINE_TOP, NODE_SHUNT, ROOT, BenchError, Simulator,
                       feed_precharge, free_frequency, read_run)

import bands
import logic_cases
import model
import deck

RTL = ["crossing_decode", "track", "fcount", "lockdet", "refmon", "regs", "seq", "ocafracmult_ctrl"]

# Cases run side by side, each ngspice on one thread
WORKERS = 3

# Band ends of the model's band line, each at the fine end that reaches furthest. The slowest
# end runs near 1 GHz at typical, so its free run is sized for 0.8 GHz.
BAND_ENDS = ((0, FINE_TOP), (2**BAND_BITS - 1, 0))
SLOWEST_END = 0.8e9
SUPPLY_STEP = 0.01

# Feed step
# The filter has charged long before FEED_STEP_AT in the bench, since the copy holds it at vbp
# from the start, and FEED_HOLD is ten of its time constants at ss.
FEED_STEP_AT = 50e-9
FEED_HOLD = 30e-6


def run_icarus(folder, name, sources):
    """Compile and run one Icarus testbench in the run folder and return its output."""
    image = f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                               *map(str, sources)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog {name} failed: {compiled.stdout.strip()}")
    print(f"  vvp {name} ...", flush=True)
    result = subprocess.run(["vvp", "-n", image], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"vvp {name} exit {result.returncode}, see {name}.log")
    return result.stdout


def reset_test(folder):
    """Every output known after reset, with ref running and with ref stopped."""
    sources = [ROOT / f"rtl/{module}.sv" for module in RTL] + [ROOT / "tests/rtl/ctrl_reset_tb.sv"]
    log = run_icarus(folder, "ctrl_reset_tb", sources)
    unknown = re.findall(r"^reset_unknown_outputs = (\d+)$", log, re.MULTILINE)
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if len(unknown) != 1 or len(closing) != 1:
        raise BenchError("ctrl_reset_tb did not print its count and closing line once each")
    passed, failed = map(int, closing[0])
    print(f"reset test: {passed} passed, {failed} failed", flush=True)
    print(f"reset_unknown_outputs = {int(unknown[0])}", flush=True)
    if failed:
        raise BenchError(f"ctrl_reset_tb: {failed} checks failed")


def band_line(table, ends):
    """Mean relative period step a band of the model's 1/f line through both band ends.

    ends: (band, fine code, frequency). Returns the mean and the step from each end.
    """
    slopes = []
    for band, code, frequency in ends:
        offset = code - table["fine"]
        scale = 1 + table["fine_gain"] * offset + table["fine_curve"] * offset**2
        slopes.append((table["f0"] * scale / frequency - 1) / (band - table["band"]))
    return sum(slopes) / len(slopes), slopes


def supply_gain(sim, band, fine, frequency):
    """Relative frequency change per relative change of vdd at the table's codes, on the ring
    with its pair loads as the bands bench measures it.

    The runs at vdd and 1 % either side all take one time step (bands.one_step_frequencies).
    """
    runs = (("supply_mid", fine, 1.0), ("supply_up", fine, 1 + SUPPLY_STEP),
            ("supply_down", fine, 1 - SUPPLY_STEP))
    found, step = bands.one_step_frequencies(sim, runs, 1 / frequency, band)
    gain = (found["supply_up"] - found["supply_down"]) / found["supply_mid"] / (2 * SUPPLY_STEP)
    print(f"  supply: {found['supply_mid'] / 1e9:.5f} GHz at vdd, {found['supply_up'] / 1e9:.5f} "
          f"and {found['supply_down'] / 1e9:.5f} GHz at 1 % up and down, {step * 1e12:.2f} ps "
          "step", flush=True)
    return gain


def feed_step(sim):
    """Share of the static supply gain that arrives at once, the filter's time constant for the
    rest, and the share that has arrived 100 ns after a 1 % step.

    The bias and the DAC at mid code take the step with a resistor near the ring's own vring over
    its current in place of the ring, as the feed bench runs them, since a transistor ring
    cannot run for the filter's microseconds. The resistor's current moves 0.644, 1.05 and
    1.64 % for the ring's 0.652, 0.955 and 1.504 %/% at tt, ss and ff, so its shares stand for
    the ring's.
    """
    ramp = " ".join(f"{k / 10:.1f}n {{{k / 10:.1f}*vdd}}" for k in range(1, 11))
    up = f"{FEED_STEP_AT:.4e} {{vdd}} {FEED_STEP_AT + 100e-12:.4e} {{1.01*vdd}}"
    stop = FEED_STEP_AT + FEED_HOLD
    probes = ["v(vring)"]

    # The bias start-up under the ramp stalls the time step at ff, so this deck takes the node
    # shunt that the free runs and phase responses carry there.
    shunt = NODE_SHUNT.get(sim.corner["corner"])
    options = [f".options cshunt={shunt:.0e}"] if shunt else []
    deck = [f"* logic bench: feed step at {sim.corner['corner']}",
            f".include {sim.corner['header']}", f".include {sim.corner['netlist']}",
            f"Vdd vdd 0 PWL(0 0 {ramp} {up})", "Vss vss 0 0", "Von on 0 0",
            f"Voff off 0 PWL(0 0 1n {{vdd}} {up})",
            "xbias vbp vdd vss bias",
            "xdac vring " + " ".join(["off"] * (FINE_BITS - 1)) + " on vbp vdd vss fine_dac",
            "Rring vring vss 330", *feed_precharge("vbp", "xdac"), *options,
            f".tran 1p {stop:.4e} 0 20n uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "run", "wrdata feed_step.txt " + " ".join(probes), "echo bench_done", "quit", ".endc",
            ".end", ""]
    sim.run("feed_step", "\n".join(deck))
    data = read_run(sim, "feed_step", probes, stop)

    # share of the static change against time after the step
    time_after = data["time"] - FEED_STEP_AT
    before = float(np.interp(0.0, time_after, data["v(vring)"]))
    static = float(data["v(vring)"][-1])
    share = (data["v(vring)"] - before) / (static - before)
    fast = float(np.interp(10e-9, time_after, share))
    at_100ns = float(np.interp(100e-9, time_after, share))
    after = time_after > 10e-9
    level = fast + (1 - np.exp(-1)) * (1 - fast)
    crossed = np.flatnonzero(after & (share >= level))
    if crossed.size == 0:
        raise BenchError("feed step: the ring current never reached 63 % of its slow part")
    tau = float(time_after[crossed[0]])
    print(f"  feed step: {(static / before - 1) * 100:+.3f} % of ring current for 1 % of supply, "
          f"{fast:.3f} of it within 10 ns, {at_100ns:.3f} within 100 ns, the rest with a "
          f"{tau * 1e6:.2f} us time constant", flush=True)
    return fast, tau, at_100ns


def logic_table(sim):
    """The model's table at this corner, measured on transistors in this run."""
    begin = time.time()
    table = model.characterise(sim)
    near = table["band_period"]

    # band line through the band ends, and the supply gain
    ends = [(band, code, free_frequency(sim, band, code, slowest=SLOWEST_END))
            for band, code in BAND_ENDS]
    table["band_period"], slopes = band_line(table, ends)
    table["supply_gain"] = supply_gain(sim, table["band"], table["fine"], table["f0"])
    table["supply_share"], table["supply_tau"], share_100ns = feed_step(sim)
    (Path(sim.folder) / "logic_table.json").write_text(
        json.dumps(table, indent=1, default=model.json_value))

    # print the table's figures
    print(f"band line: {near:.5f} a band from bands {table['band']} and "
          f"{table['band'] + model.BAND_PROBE}, {slopes[0]:.5f} to band {ends[0][0]} and "
          f"{slopes[1]:.5f} to band {ends[1][0]}", flush=True)
    print(f"table_f0_ghz = {table['f0'] / 1e9:.5f}")
    print(f"table_band = {table['band']}")
    print(f"table_fine = {table['fine']}")
    print(f"f_band_fast_ghz = {ends[0][2] / 1e9:.4f}")
    print(f"f_band_slow_ghz = {ends[1][2] / 1e9:.4f}")
    print(f"band_period = {table['band_period']:.5f}")
    print(f"band_period_near = {near:.5f}")
    print(f"supply_gain = {table['supply_gain']:.3f}")
    print(f"supply_gain_100ns = {table['supply_gain'] * share_100ns:.3f}")
    print(f"supply_share = {table['supply_share']:.3f}")
    print(f"supply_tau_us = {table['supply_tau'] * 1e6:.3f}")
    print(f"table_s = {time.time() - begin:.0f}")
    return table


def case_folder(folder, case, shared):
    """A run folder of its own for one case, with the ring model copied into it."""
    path = Path(folder) / "model" / case["name"]
    sim = Simulator({"dir": path})
    for name in ("ring_ilo.osdi", ".spiceinit"):
        shutil.copy(shared / name, path / name)
    return sim


def model_cases(folder, table, names=None):
    """Every case of the whole logic around the model; returns the failed checks."""
    cases = [case for case in logic_cases.all_cases(table)
             if names is None or case["name"] in names]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # compile the logic and the ring once for every case
    print("  vlnggen ctrl_model ...", flush=True)
    shared = Path(folder) / "model" / "logic"
    library = deck.compile_ctrl_library(shared)
    deck.compile_ring(shared)
    compiled = resource.getrusage(resource.RUSAGE_CHILDREN)

    # run every case, whatever the cases before it gave
    def one(case):
        return logic_cases.timed_case(case_folder(folder, case, shared), case, library)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, cases))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # list the misses
    print("case                  checks  misses  ngspice s", flush=True)
    failed, ran, seconds = 0, 0, 0.0
    for case, (record, used, finished) in zip(cases, results):
        print(f"{case['name']:<20} {record.passed + len(record.missed):7d} "
              f"{len(record.missed):7d} {used:10.0f}", flush=True)
        failed += len(record.missed)
        ran += int(finished)
        seconds += used
    for case, (record, _, _) in zip(cases, results):
        for text in record.missed:
            print(f"miss: {case['name']}: {text}", flush=True)
    build = compiled.ru_utime + compiled.ru_stime - before.ru_utime - before.ru_stime
    runs = after.ru_utime + after.ru_stime - compiled.ru_utime - compiled.ru_stime
    print(f"ngspice wall time over all cases: {seconds:.0f} s, processor time of the runs: "
          f"{runs:.0f} s, of the Verilator and OpenVAF builds: {build:.0f} s", flush=True)
    print(f"failed_checks = {failed}", flush=True)
    print(f"cases_run = {ran}", flush=True)
    return failed


def logic_bench(sim):
    reset_test(sim.folder)
    table = logic_table(sim)
    model_cases(sim.folder, table)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"processor time of the bench's own Python: {usage.ru_utime + usage.ru_stime:.0f} s",
          flush=True)
    print(f"processor_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.0f}")
