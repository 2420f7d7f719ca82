"""Sampler offset over fixed seeds"""

import re

import numpy as np

from mismatch import block_devices, mismatch_figure, netlist_subcircuits, threshold_shifts, vt_sigma
from simulator import ROOT, BenchError


OFFSET_SEEDS = 30
OFFSET_STEPS = 9


def sampler_offset_bench(sim):
    """Offset of 30 seeded samplers, six a run, by a binary search on the input trim."""
    sigma_fin = vt_sigma()
    subcircuits = netlist_subcircuits([sim.corner["netlist"]])
    circuit = (ROOT / "benches/sampler.sp").read_text().split(".control")[0].splitlines()[1:]
    offsets = []
    for run in range(OFFSET_SEEDS // 6):
        lines = [f"* sampler offset run {run}", f".include {sim.corner['header']}",
                 f".include {sim.corner['netlist']}", *circuit, ".control",
                 "alter vmode dc = 0", "alter @vstrobe[pulse] = [ {vdd} 0 0.98n 20p 20p 0.5n 1.5n ]"
                 .replace("{vdd}", str(sim.corner["vdd"]))]

        # draw every device's threshold offset from its sampler's seed
        for slot in range(1, 7):
            devices = block_devices(subcircuits, "sampler", f"xs{slot}.")
            lines += threshold_shifts(devices, 6 * run + slot, sigma_fin)
        lines += ["stop when time > 1.7e-9", "tran 1p 14.5e-9 0 2p",
                  "let vhalf = v(vdd)[0]/2"]
        lines += [f"let trim{slot} = 0" for slot in range(1, 7)]
        lines += ["let step = 0.032", "let k = 0", f"while k lt {OFFSET_STEPS}",
                  "  let n = length(time)"]
        for slot in range(1, 7):
            lines += [f"  if v(q{slot})[n-1] gt vhalf", f"    let trim{slot} = trim{slot} - step",
                      "  else", f"    let trim{slot} = trim{slot} + step", "  end",
                      f"  let value = trim{slot}", f"  alter v.xd{slot}.vtrim dc = $&value"]
        lines += ["  let step = step/2", "  delete all", "  let k = k + 1",
                  f"  if k lt {OFFSET_STEPS}", "    let tnext = 1.7e-9 + k*1.5e-9",
                  "    stop when time > $&tnext", "    resume", "  end", "end"]
        lines += [f"echo \"offset {slot} = $&trim{slot}\"" for slot in range(1, 7)]
        lines += ["echo bench_done", "quit", ".endc", ".end", ""]
        log = sim.run(f"offset{run}", "\n".join(lines))
        found = re.findall(r"^offset (\d) = (\S+)", log, re.MULTILINE)
        if len(found) != 6:
            raise BenchError(f"offset{run}: {len(found)} of 6 offsets printed")
        for slot, value in found:
            offsets.append(float(value) * 1000)
            print(f"seed {6 * run + int(slot)}: offset {offsets[-1]:+.2f} mV", flush=True)

    # print the figures
    values = np.array(offsets)
    print(f"sampler_offset_mean_mv = {values.mean():.3f}")
    print(f"sampler_offset_sigma_mv = {values.std(ddof=1):.3f}")
    print(f"sampler_offset_max_mv = {np.abs(values).max():.3f}")
    print(f"sampler_offset_3sigma_mv = {mismatch_figure(values):.3f}")
