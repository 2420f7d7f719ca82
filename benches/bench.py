#!/usr/bin/env python3
"""Command benches of ocafracmult"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bands import bands_bench  # noqa: E402
from dac import dac_bench  # noqa: E402
from fallback_lock import fallback_lock_bench  # noqa: E402
from holdover import holdover_bench  # noqa: E402
from injection import injection_bench  # noqa: E402
from logic import logic_bench  # noqa: E402
from loop import codes_bench, loop_bench, pilot_bench  # noqa: E402
from model import model_bench  # noqa: E402
from power import power_bench  # noqa: E402
from mux import mux_bench  # noqa: E402
from sampler_offset import sampler_offset_bench  # noqa: E402
from simulator import Simulator, environment  # noqa: E402
from spur import spur_bench  # noqa: E402

BENCHES = {"logic": logic_bench, "injection": injection_bench, "model": model_bench,
           "fallback_lock": fallback_lock_bench, "loop": loop_bench, "codes": codes_bench,
           "pilot": pilot_bench, "bands": bands_bench,
           "sampler_offset": sampler_offset_bench, "holdover": holdover_bench,
           "spur": spur_bench, "power": power_bench, "mux": mux_bench, "dac": dac_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: bench.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        corner = environment()
        sim = Simulator(corner)
        BENCHES[argv[1]](sim)
    except (RuntimeError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
