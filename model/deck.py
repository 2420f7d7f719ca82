"""Behavioural loop deck"""

import math
import subprocess
from pathlib import Path

import numpy as np

import fit

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 400e6
REF_PERIOD = 1 / REF_HZ
FINE_BITS = 10
BAND_BITS = 6

# Time step ceiling of the model, about 100 points a ring cycle at 3.2 GHz
MAX_STEP = 3e-12
START = 1.0e-9

# The model pulse is a trapezoid as wide as the measured pulse and centred where it was. A
# narrower one would have to run the phase backwards to give a delay longer than itself.
PULSE_EDGE = 3e-12
PULSE_WIDTH = 34e-12

# A phase near 1e4 cycles needs a tight relative tolerance to keep the edges within 0.1 ps.
RELTOL = 1e-9

# Tracking gains as the register block resets them
START_SHIFT = 9
TRACK_SHIFT = 4


class ModelError(RuntimeError):
    pass


# Flags of the whole logic, packed one bit each into one probe of the ctrl runs
FLAGS = ["gate", "en0", "en3", "locked", "cal_failed", "sel1", "sel0", "quarter_failed",
         "ref_lost"]


def unpack_flags(packed):
    """Flag levels from the packed probe, rounded to whole numbers first."""
    whole = np.floor(np.asarray(packed, dtype=float) + 0.5).astype(int)
    return {flag: ((whole >> k) & 1).astype(float) for k, flag in enumerate(FLAGS)}


def compile_ring(folder):
    """Compile the Verilog-A ring into the run folder."""
    result = subprocess.run(["openvaf", str(ROOT / "model/ring_ilo.va"), "-o", "ring_ilo.osdi"],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0 or not (Path(folder) / "ring_ilo.osdi").is_file():
        raise ModelError("openvaf failed: " + result.stdout.strip())
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nosdi ring_ilo.osdi\n")


# The constant inputs of the tracking RTL are set as parameters of a small wrapper, so that
# only ref, reset, enable, load and samp cross the bridge.
TRACK_WRAPPER = """`timescale 1ps / 1ps

module track_model #(
    parameter int BOTH_PAIRS = 0,
    parameter int RATIO = 32,
    parameter int START_GAIN = 9,
    parameter int TRACK_GAIN = 4,
    parameter int FINE_INIT = 512
) (
    input  wire [9:0]  din,
    output wire [22:0] dout
);

  localparam logic BOTH_BIT = BOTH_PAIRS;
  localparam logic [1:0] RATIO_BITS = RATIO % 4;
  localparam logic [3:0] START_BITS = START_GAIN;
  localparam logic [3:0] TRACK_BITS = TRACK_GAIN;
  localparam logic [9:0] FINE_BITS = FINE_INIT;

  track_cosim loop (
      .din ({BOTH_BIT, din[9:6], RATIO_BITS, START_BITS, TRACK_BITS, FINE_BITS, din[5:0]}),
      .dout(dout)
  );

endmodule
"""


def compile_track(folder, name, ratio, fine_init, both_pairs=False):
    """Compile the tracking RTL in its wrapper for one run; returns the vvp file name."""
    wrapper = (ROOT / "rtl/track_cosim.sv").read_text()
    if "[30:0] din" not in wrapper or "[22:0] dout" not in wrapper:
        raise ModelError("rtl/track_cosim.sv has another port layout than this deck drives")
    (Path(folder) / "track_model.sv").write_text(TRACK_WRAPPER)
    sources = ["track_model.sv", ROOT / "rtl/track_cosim.sv", ROOT / "rtl/track.sv",
               ROOT / "rtl/crossing_decode.sv"]
    target = f"{name}.vvp"
    settings = [f"-Ptrack_model.BOTH_PAIRS={int(bool(both_pairs))}",
                f"-Ptrack_model.RATIO={ratio}", f"-Ptrack_model.START_GAIN={START_SHIFT}",
                f"-Ptrack_model.TRACK_GAIN={TRACK_SHIFT}", f"-Ptrack_model.FINE_INIT={fine_init}"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "track_model", *settings, "-o", target,
                             *map(str, sources)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + result.stdout.strip())
    return target


def pulse_width(table):
    """Width at half height of the model pulse, which is also its area."""
    return table.get("curve", {}).get("width_ps", PULSE_WIDTH * 1e12) * 1e-12


def ring_model(table, phase0):
    """The .model line of the ring from the fitted table and phase responses."""
    values = {
        "f0": table["f0"], "band0": table["band"], "fine0": table["fine"],
        "vdd0": table["vdd"], "band_period": table["band_period"],
        "fine_gain": table["fine_gain"], "fine_curve": table["fine_curve"],
        "supply_gain": table["supply_gain"], "supply_share": table.get("supply_share", 1.0),
        "supply_tau": table.get("supply_tau", 0.0), "pulse_area": pulse_width(table),
        "vcm": table["vcm"], "swing": table["swing"], "vhigh": table["vdd"], "phase0": phase0,
    }
    for prefix, series in (("a", table["response_a"]), ("q", table["response_ab"])):
        values[f"{prefix}0"] = series["c0"]
        for n in range(fit.HARMONICS):
            values[f"{prefix}c{n + 1}"] = series["cos"][n]
            values[f"{prefix}s{n + 1}"] = series["sin"][n]
    fields = " ".join(f"{name}={value:.10g}" for name, value in values.items())
    return f".model ring ring_ilo {fields}"


def pulse_train(name, node, high, first, width, edge, count=None, step=None, offsets=None,
                last=None):
    """Periodic pulse on the reference grid, or a PWL list when the reference steps or pulses
    move off the grid (offsets, seconds, one for each of the count pulses).

    last, where given, ends a periodic train after that many pulses.
    """
    if step is None and offsets is None:
        ending = "" if last is None else f" {int(last)}"
        return (f"V{name} {node} 0 PULSE(0 {high} {first:.6e} {edge:.3e} {edge:.3e} "
                f"{width:.6e} {REF_PERIOD:.6e}{ending})")
    at, size = step if step is not None else (count, 0.0)
    if offsets is not None and len(offsets) < count:
        raise ModelError(f"{len(offsets)} pulse offsets for {count} pulses")
    points = ["0 0"]
    for n in range(count):
        begin = first + n * REF_PERIOD + (size if n >= at else 0.0)
        begin += offsets[n] if offsets is not None else 0.0
        points += [f"{begin:.6e} 0", f"{begin + edge:.6e} {high}",
                   f"{begin + edge + width:.6e} {high}", f"{begin + 2 * edge + width:.6e} 0"]
    return f"V{name} {node} 0 PWL(" + " ".join(points) + ")"


def sampler_lines(table, offsets=None, pairs=None):
    """Six samplers: the pair's difference less the offset, captured at the decision instant.
    Sampler k reads pair k unless pairs names another."""
    polarity = table["polarity"]
    offsets = offsets if offsets is not None else [0.0] * 6
    pairs = pairs if pairs is not None else list(range(6))
    lines = [f"Bs{k} sense{k} 0 V = {polarity[k]} * (V(p{pairs[k]}) - V(p{pairs[k] + 6})) "
             f"- {offsets[k]:.6e}" for k in range(6)]

    # Data leaves its bridge before the strobe does, so each flip-flop takes the sign at the
    # strobe's own time point, which is a breakpoint of the strobe source.
    lines += [
        "asense [sense0 sense1 sense2 sense3 sense4 sense5]",
        "+ [sense_d0 sense_d1 sense_d2 sense_d3 sense_d4 sense_d5] to_sense",
        ".model to_sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12",
        "astrobe [strobe] [strobe_d] to_strobe",
        ".model to_strobe adc_bridge in_low=0.5 in_high=0.5 rise_delay=2e-12 fall_delay=2e-12",
    ]
    lines += [f"aff{k} sense_d{k} strobe_d NULL NULL samp_d{k} NULL capture" for k in range(6)]
    lines.append(".model capture d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
                 "rise_delay=1e-12 fall_delay=1e-12")
    return lines


def track_lines(vdd, program, enable_at):
    """Tracking RTL through d_cosim; codes preset, tracking from enable_at."""
    fine_out = [f"fine_d{k}" for k in reversed(range(FINE_BITS))]
    samples = [f"samp_d{k}" for k in reversed(range(6))]
    return [
        f"Vrst rst_a 0 PWL(0 0 20p 0 40p {vdd})",
        f"Venable enable_a 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd})",
        "Vload load_a 0 0",
        "aref [ref rst_a enable_a load_a] [ref_d rst_d enable_d load_d] to_digital",
        "alogic [ref_d rst_d enable_d load_d " + " ".join(samples) + "]",
        "+ [en3_d en0_d " + " ".join(fine_out) + " cross_d1 cross_d0 valid_d early_d agree_d"
        " full_d miss_d gear_d3 gear_d2 gear_d1 gear_d0] track_logic",
        f'.model track_logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-12',
        "aprobe [cross_d1 cross_d0 valid_d miss_d en3_d en0_d] [cross1 cross0 valid miss en3 en0]"
        " to_analog",
    ] + code_lines("fine", FINE_BITS)


# The deck reads only the part of the whole logic's output that the model uses.
CTRL_WRAPPER = """`timescale 1ps / 1ps

module ctrl_model (
    input  wire [31:0] din,
    output wire [24:0] dout
);

  wire [30:0] full;

  ocafracmult_ctrl_cosim logic_top (
      .din (din),
      .dout(full)
  );

  assign dout = {full[26:11], full[8], full[5], full[4], full[3:2], full[30:27]};

endmodule
"""


def compile_ctrl(folder):
    """Compile the whole logic in its wrapper; returns the vvp file name."""
    (Path(folder) / "ctrl_model.sv").write_text(CTRL_WRAPPER)
    sources = [path for path in sorted((ROOT / "rtl").glob("*.sv"))
               if path.name != "track_cosim.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_model", "-o", "ctrl_model.vvp",
                             "ctrl_model.sv", *map(str, sources)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed on the whole logic: " + result.stdout.strip())
    return "ctrl_model.vvp"


def compile_ctrl_library(folder):
    """Compile the whole logic with Verilator into a d_cosim library; returns its path.

    The library runs in ngspice's own thread. Icarus runs in a thread of its own and trades a pair
    of wake-ups with ngspice at every accepted time point, which costs about as much processor
    time as the loop itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ctrl_model.v").write_text(CTRL_WRAPPER)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))
               if path.name != "track_cosim.sv"]
    # Take rst_n's low start as a falling edge, as Icarus does, because otherwise Verilator never
    # runs the asynchronous reset and the registers start at zero.
    command = ["ngspice", "vlnggen", "--", "-sv", "--x-initial-edge", "--top-module", "ctrl_model",
               "ctrl_model.v", *sources]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    library = folder / "ctrl_model.so"
    (folder / "vlnggen.log").write_text(result.stdout)
    if result.returncode != 0 or not library.is_file():
        raise ModelError(f"vlnggen failed on the whole logic, see {folder / 'vlnggen.log'}")
    return str(library.resolve())


def code_lines(name, width):
    """A code from the logic as one node whose voltage is the code."""
    digital = [f"{name}_d{k}" for k in reversed(range(width))]
    analog = [f"{name}_b{k}" for k in reversed(range(width))]
    return [f"a{name} [" + " ".join(digital) + "] [" + " ".join(analog) + "] to_analog",
            f"B{name} {name} 0 V = " + " + ".join(f"{2**k}*V({name}_b{k})" for k in range(width))]


def register_sources(vdd, writes):
    """Register writes on the reference edges given, as supply-level PWL sources.

    writes: (reference edge time, address, data). Select and write enable are high for half a
    reference period around each edge.
    """
    names = ["reg_sel", "reg_we"] + [f"reg_addr{k}" for k in reversed(range(4))] \
        + [f"reg_wdata{k}" for k in reversed(range(16))]
    levels = {name: [] for name in names}
    for edge, address, data in writes:
        begin, end = edge - REF_PERIOD / 4, edge + REF_PERIOD / 4
        values = {"reg_sel": 1, "reg_we": 1}
        values.update({f"reg_addr{k}": (address >> k) & 1 for k in range(4)})
        values.update({f"reg_wdata{k}": (data >> k) & 1 for k in range(16)})
        for name in names:
            if values[name]:
                levels[name] += [f"{begin:.6e} 0", f"{begin + 10e-12:.6e} {vdd}",
                                 f"{end:.6e} {vdd}", f"{end + 10e-12:.6e} 0"]
    lines = []
    for name in names:
        points = ["0 0"] + levels[name]
        lines.append(f"V{name} {name}_a 0 PWL(" + " ".join(points) + ")")
    return names, lines


def cosim_model(name, program):
    """d_cosim model line for an Icarus image, or for a Verilator library (.so)."""
    if str(program).endswith(".so"):
        return f'.model {name} d_cosim simulation="{program}" delay=1e-12'
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-12'


def ctrl_lines(vdd, program, writes):
    """The whole logic through d_cosim, started by register writes."""
    names, lines = register_sources(vdd, writes)
    samples = [f"samp_d{k}" for k in reversed(range(6))]
    inputs = ["ref_d", "div_d", "rst_d"] + [f"{name}_d" for name in names] + ["stopped_d"] \
        + samples
    outputs = [f"band_d{k}" for k in reversed(range(BAND_BITS))] \
        + [f"fine_d{k}" for k in reversed(range(FINE_BITS))] \
        + ["en3_d", "en0_d", "gate_d", "sel1_d", "sel0_d", "locked_d", "quarter_failed_d",
           "cal_failed_d", "ref_lost_d"]
    analog = ["ref", "div_clk", "rst_a"] + [f"{name}_a" for name in names]
    digital = ["ref_d", "div_d", "rst_d"] + [f"{name}_d" for name in names]
    lines += [
        f"Vrst rst_a 0 PWL(0 0 20p 0 40p {vdd})",
        "aref [" + " ".join(analog) + "]", "+ [" + " ".join(digital) + "] to_digital",
        "alogic [" + " ".join(inputs) + "]", "+ [" + " ".join(outputs) + "] ctrl_logic",
        cosim_model("ctrl_logic", program),
        # The clock mux acknowledges a stop about a ring cycle after both selects fall.
        "astop [sel1_d sel0_d] stopped_d mux_stop",
        ".model mux_stop d_nor rise_delay=300e-12 fall_delay=300e-12 input_load=1e-15",
        "aflags [en3_d en0_d gate_d locked_d quarter_failed_d cal_failed_d ref_lost_d]",
        "+ [en3 en0 gate locked quarter_failed cal_failed ref_lost] to_analog",
    ]
    lines += code_lines("fine", FINE_BITS) + code_lines("band", BAND_BITS)
    return lines


def gap_window(gaps, step=None):
    """PWL points of a level that is 0 while reference cycles are missing, 1 elsewhere.

    Each change falls a fifth of a period before a reference edge, where the reference, the
    pulse and the strobe are all low.
    """
    points = [(0.0, 1.0)]
    for first, count in sorted(gaps):
        if count < 1 or first < 1:
            raise ModelError(f"gap of {count} cycles at cycle {first}")
        begin = START + (first - 0.2) * REF_PERIOD
        end = START + (first + count - 0.2) * REF_PERIOD
        if step is not None:
            begin += step[1] if first >= step[0] else 0.0
            end += step[1] if first + count >= step[0] else 0.0
        if begin <= points[-1][0]:
            raise ModelError("reference gaps overlap")
        points += [(begin, 1.0), (begin + 10e-12, 0.0), (end, 0.0), (end + 10e-12, 1.0)]
    return points


def gap_lines(sources, gaps, step=None):
    """Reference, pulse and strobe sources with whole cycles left out."""
    window = gap_window(gaps, step)
    lines = ["Vref_on ref_on 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in window) + ")"]
    for line in sources:
        name, node = line.split()[:2]
        lines.append(line.replace(f"{name} {node} ", f"{name} {node}_free ", 1))
        lines.append(f"B{node}_gap {node} 0 V = V({node}_free) * V(ref_on)")
    return lines


def loop_deck(table, run):
    """The behavioural loop with the tracking RTL or the whole logic.

    run: name, cycles, phase0 (ring phase at t = 0, cycles), logic ("track" or "ctrl"),
    program (its vvp file). For "track": ratio (N of N/4), inject_at (time of the first gated
    pulse) and fine_init. For "ctrl": writes (register writes). Optional: drift and supply as
    (time, value) points, step as (reference cycle, seconds), offsets (V, six samplers), sampler_pairs (the pair each sampler reads),
    max_step (time step ceiling, s), gaps as (first missing reference cycle, count),
    pulse_offsets and strobe_offsets (seconds added to each pulse or strobe, cycle 0 on), and for
    "ctrl" output_select (probes only the phase, the codes as 1024 band + fine, and the flags
    packed one bit each) and raw (writes the probes as a binary rawfile, name.raw).
    """
    vdd = table["vdd"]
    cycles = int(run["cycles"])
    stop = START + cycles * REF_PERIOD
    step = run.get("step")
    high = REF_PERIOD / 2 - 20e-12
    timing = table["timing"]

    # A gap that runs to the end of the run ends the pulse trains where it begins, because
    # every edge of a train is a breakpoint even while the gap holds it at zero.
    final = [first for first, count in run.get("gaps") or [] if first + count >= cycles]
    last = min(final) if final else None
    if step is None:
        reference = pulse_train("ref", "ref", vdd, START - 10e-12, high, 20e-12, last=last)
    else:
        reference = pulse_train("ref", "ref", vdd, START - 10e-12, high, 20e-12, cycles + 1, step)
    top = pulse_width(table) - PULSE_EDGE
    pulse_first = START + timing["pulse_centre"] - PULSE_EDGE - top / 2
    strobe_first = START + timing["pulse_centre"] + timing["decision"]
    drift = run.get("drift") or [(0.0, 0.0)]
    supply = run.get("supply") or [(0.0, vdd)]
    ceiling = run.get("max_step", MAX_STEP)
    sources = [
        reference,
        pulse_train("pulse", "pulse", 1, pulse_first, top, PULSE_EDGE, cycles + 1, step,
                    run.get("pulse_offsets"), last),
        pulse_train("strobe", "strobe", 1, strobe_first, 100e-12, 0.2e-12, cycles + 1, step,
                    run.get("strobe_offsets"), last),
    ]
    if run.get("gaps"):
        sources = gap_lines(sources, run["gaps"], step)
    lines = [
        "* behavioural loop",
        f".options reltol={RELTOL} method=trap",
        *sources,
        "Binja inj_a 0 V = V(pulse) * V(gate) * V(en0) * (1 - V(en3))",
        "Binjb inj_b 0 V = V(pulse) * V(gate) * (1 - V(en0)) * V(en3)",
        "Binjab inj_ab 0 V = V(pulse) * V(gate) * V(en0) * V(en3)",
        "Vdrift drift 0 PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in drift) + ")",
        "Vsupply supply 0 PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in supply) + ")",
        "Nring inj_a inj_b inj_ab band fine supply drift ph p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 clk "
        "div_clk ring",
        ring_model(table, run["phase0"]),
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        ".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12",
    ]
    lines += sampler_lines(table, run.get("offsets"), run.get("sampler_pairs"))
    probes = ["v(ph)", "v(fine)", "v(band)"]
    if run["logic"] == "track":
        inject = run["inject_at"]
        lines += [f"Vband band 0 {run.get('band', table['band'])}",
                  f"Vgate gate 0 PWL(0 0 {inject - 50e-12:.6e} 0 {inject - 40e-12:.6e} 1)"]
        lines += track_lines(vdd, run["program"], inject + REF_PERIOD)
        probes += ["v(cross1)", "v(cross0)", "v(valid)", "v(miss)", "v(en0)", "v(en3)"]
    else:
        lines += ["adiv [div_clk] [div_d] to_digital"]
        lines += ctrl_lines(vdd, run["program"], run["writes"])
        probes += ["v(gate)", "v(en0)", "v(en3)", "v(locked)", "v(cal_failed)"]
        if run.get("output_select"):
            lines += ["asel [sel1_d sel0_d] [sel1 sel0] to_analog",
                      "Bcodes codes 0 V = 1024 * V(band) + V(fine)",
                      "Bflags flags 0 V = " + " + ".join(
                          f"{2**k}*V({flag})" for k, flag in enumerate(FLAGS))]
            probes = ["v(ph)", "v(codes)", "v(flags)"]
    # Print 12 digits, because time points 10 fs apart near the strobe merge at the default 8.
    if run["logic"] == "ctrl" and run.get("raw"):
        output = ["set filetype=binary"]
        write = f"write {run['name']}.raw "
    else:
        output = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        write = f"wrdata {run['name']}.txt "
    lines += [f".tran 1p {stop:.6e} 0 {ceiling:.1e}", ".control", *output,
              "save " + " ".join(probes), "run", "rusage totiter tranpoints",
              write + " ".join(probes), "echo bench_done", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes, stop


def ring_edges(time, phase):
    """Times where the ring phase passes whole cycles (pair 0 rising, clk at mid-level)."""
    t = np.asarray(time, dtype=float)
    x = np.asarray(phase, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ModelError("ring phase and time must be equal-length lists")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ModelError("NaN or infinite ring phase")
    whole = np.floor(x)
    index = np.flatnonzero(whole[1:] != whole[:-1])
    if index.size and np.any(whole[index + 1] - whole[index] != 1):
        raise ModelError("the ring phase stepped back or jumped a cycle between time points")
    level = whole[index + 1]
    fraction = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def decision_phase(time, phase, table, cycles):
    """Ring phase at every decision instant of the run."""
    instants = START + table["timing"]["pulse_centre"] + table["timing"]["decision"] \
        + REF_PERIOD * np.arange(cycles)
    instants = instants[instants < time[-1]]
    return np.interp(instants, time, phase)


def capture_point(phase):
    """Crossing held at the decision instant: 0 for A rising, 2 for A falling."""
    folded = np.asarray(phase, dtype=float) % 1.0
    return np.where(np.abs((folded + 0.5) % 1.0 - 0.5) < 0.25, 0, 2)


def phase_zero(table, inject_at, start):
    """Ring phase at t = 0 that puts the first gated pulse at ring phase start (cycles)."""
    first = START + table["timing"]["pulse_centre"]
    first += math.ceil((inject_at - first) / REF_PERIOD) * REF_PERIOD
    return (start - table["f0"] * first) % 1.0


def read_waves(path, probes, stop):
    """Read a wrdata table with numpy, checking its header, its time column and its end."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    with path.open() as stream:
        names = stream.readline().lower().split()
    if names[:1] != ["time"] or any(probe.lower() not in names for probe in probes):
        raise ModelError(f"{path}: header {' '.join(names)} lacks {' '.join(probes)}")
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: garbled table")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ModelError(f"{path}: time is not increasing")
    if values[-1, 0] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: the run ended at {values[-1, 0]:.4e} s of {stop:.4e} s")
    data = {"time": values[:, 0]}
    data.update({probe: values[:, names.index(probe.lower())] for probe in probes})
    return data


def read_raw(path, probes, stop):
    """Read a binary ngspice rawfile of real vectors, checking its names, time and end."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path}: not a binary rawfile")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip()
              for line in header if ":" in line}
    count, points = int(fields.get("no. variables", 0)), int(fields.get("no. points", 0))
    start = next((n for n, line in enumerate(header) if line.lower().startswith("variables:")),
                 None)
    if start is None or "complex" in fields.get("flags", "").lower() or count < 2:
        raise ModelError(f"{path}: unexpected rawfile header")
    names = [line.split()[1].lower() for line in header[start + 1:start + 1 + count]]
    if names[0] != "time" or any(probe.lower() not in names for probe in probes):
        raise ModelError(f"{path}: vectors {' '.join(names)} lack {' '.join(probes)}")
    offset = marker + len(b"Binary:\n")
    if points < 2 or len(content) - offset != 8 * points * count:
        raise ModelError(f"{path}: {len(content) - offset} bytes for {points} points of "
                         f"{count} vectors")
    body = np.frombuffer(content, dtype="<f8", offset=offset)
    values = body.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: NaN or infinite values")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ModelError(f"{path}: time is not increasing")
    if values[-1, 0] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: the run ended at {values[-1, 0]:.4e} s of {stop:.4e} s")
    data = {"time": values[:, 0].copy()}
    data.update({probe: values[:, names.index(probe.lower())].copy() for probe in probes})
    return data


def run_loop(sim, table, run):
    """Run one loop deck and return its ring edges, reference edges and waveforms.

    A ctrl run may name a library from compile_ctrl_library, which then replaces Icarus.
    """
    if run["logic"] == "track":
        program = compile_track(sim.folder, run["name"], run["ratio"], run["fine_init"],
                                run.get("both_pairs", False))
    else:
        program = run.get("library") or compile_ctrl(sim.folder)
    text, probes, stop = loop_deck(table, dict(run, program=program))
    sim.run(run["name"], text)
    if run["logic"] == "ctrl" and run.get("raw"):
        data = read_raw(Path(sim.folder) / f"{run['name']}.raw", probes, stop)
    else:
        data = read_waves(Path(sim.folder) / f"{run['name']}.txt", probes, stop)
    edges = ring_edges(data["time"], data["v(ph)"])
    ref_edges = START + REF_PERIOD * np.arange(int(run["cycles"]))
    step = run.get("step")
    if step is not None:
        ref_edges[step[0]:] += step[1]
    return edges, ref_edges, data
