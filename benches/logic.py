"""Logic bench: the reset test of the control logic in Icarus"""

import re
import subprocess
from pathlib import Path

from simulator import ROOT, BenchError

RTL = ["crossing_decode", "track", "fcount", "lockdet", "refmon", "regs", "seq", "ocafracmult_ctrl"]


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


def logic_bench(folder):
    reset_test(folder)
