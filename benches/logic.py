"""Logic bench"""

import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from simulator import ROOT, BenchError, Simulator

import logic_cases
import deck

RTL = ["crossing_decode", "track", "fcount", "lockdet", "refmon", "regs", "seq", "ocafracmult_ctrl"]

# Cases run side by side, each ngspice on one thread
WORKERS = 3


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


def case_folder(folder, case, shared):
    """A run folder of its own for one case, with the ring model copied into it."""
    path = Path(folder) / "model" / case["name"]
    sim = Simulator({"dir": path})
    for name in ("ring_ilo.osdi", ".spiceinit"):
        shutil.copy(shared / name, path / name)
    return sim


def model_cases(folder, names=None):
    """Every case of the whole logic around the model; returns the failed checks."""
    table = logic_cases.load_table()
    print(f"model table: {table['generated']['model_run']}", flush=True)
    cases = [case for case in logic_cases.all_cases(table)
             if names is None or case["name"] in names]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # compile the logic and the ring once for every case
    print("  vlnggen ctrl_model ...", flush=True)
    shared = Path(folder) / "model" / "logic"
    library = deck.compile_ctrl_library(shared)
    deck.compile_ring(shared)
    compiled = resource.getrusage(resource.RUSAGE_CHILDREN)

    # run the cases, starting no new case after a failed check
    failing = threading.Event()

    def one(case):
        if failing.is_set():
            print(f"case {case['name']}: not started after a failed check", flush=True)
            return None
        result = logic_cases.timed_case(case_folder(folder, case, shared), case, library)
        if result[0].missed:
            failing.set()
        return result

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, cases))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # list the misses
    print("case                  checks  misses  ngspice s", flush=True)
    failed, ran, seconds = 0, 0, 0.0
    for case, result in zip(cases, results):
        if result is None:
            print(f"{case['name']:<20} not run", flush=True)
            failed += 1
            continue
        record, used, finished = result
        print(f"{case['name']:<20} {record.passed + len(record.missed):7d} "
              f"{len(record.missed):7d} {used:10.0f}", flush=True)
        failed += len(record.missed)
        ran += int(finished)
        seconds += used
    for case, result in zip(cases, results):
        for text in result[0].missed if result else ["not run after a failed check"]:
            print(f"miss: {case['name']}: {text}", flush=True)
    build = compiled.ru_utime + compiled.ru_stime - before.ru_utime - before.ru_stime
    runs = after.ru_utime + after.ru_stime - compiled.ru_utime - compiled.ru_stime
    print(f"ngspice wall time over all cases: {seconds:.0f} s, processor time of the runs: "
          f"{runs:.0f} s, of the Verilator and OpenVAF builds: {build:.0f} s", flush=True)
    print(f"failed_checks = {failed}", flush=True)
    print(f"cases_run = {ran}", flush=True)
    return failed


def logic_bench(folder):
    reset_test(folder)
    model_cases(folder)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"processor time of the bench's own Python: {usage.ru_utime + usage.ru_stime:.0f} s",
          flush=True)
