# ocafracmult

ocafracmult is a fractionally injection-locked clock multiplier for the fabric clock of a
switch ASIC's network-on-chip. It multiplies a 400 MHz reference by N/4 (N = 24 to 40), giving
2.4 to 4.0 GHz in 100 MHz steps, on ASAP7 at 0.7 V ±5 % from -40 to 125 °C. A six-stage
latch-coupled differential ring is injection locked by narrow reference pulses that short one
differential pair (fallback mode, integer and half-integer ratios) or two pairs 90 degrees apart
(quarter mode, quarter-integer ratios). A capacitor bank selects the band, a current DAC tunes
within it, and a digital integrator on six samplers keeps the ring's free-running frequency
centred under the injection. It is a pre-layout design on predictive models.

## Block diagram

```
                 inj_gate  pw_trim  inj_en[5:0]
                    |         |        |
 ref --INV--INV--+--pulse_gen-+--pulse-+--phase_sel--g[5:0]--+  strobe
                 |                          |                |    |
                 |                          +-- strobe ------|----+
                 |                                           v    v
                 |     band[5:0]   fine[9:0]        +---------------------------+
                 |        |           |             | ring: 6 x ring_cell       |
                 |      INV x6     INV x10          |  12 x capbank, 6 x         |
                 |        +-----------+------------>|  inj_switch, 6 x sampler,  |--samp[5:0]--> logic
                 |                     bias, fine_dac|  6 x tap_buf               |
                 |                                   +------------+--------------+
                 |                                                | tap0 (pair 0)
                 |                                   +------------+------------+
                 |                                   v                         v
                 +------------------------------> clk_mux --> out_buf --> clk_out (50 fF)
                                                      ^                  div8 --> div_clk
                                             out_sel, out_stopped
```

Every code from the logic reaches its block through a kit inverter. The tracking logic
(rtl/track.sv) captures `samp` on the falling edge of `ref`, decodes the crossing met from the
never-injected pairs 1, 2, 4 and 5, and integrates the deciding pair's early or late into
`fine[9:0]`.

## Control logic

The logic (rtl/) runs on the reference clock, apart from the frequency counter and the
reference monitor, which run on `div_clk`. The sequencer searches band and fine code with the
output stopped and injection off, enables injection, and releases the output once the lock
detector holds. A quarter ratio first locks its fallback ratio (the half-integer ratio just
below) and keeps those codes for a return with `quarter_failed` set. The tracking integrator
acquires at 4 LSB a cycle, drops one gear at each reversal of its decision while the crossings
follow the prediction, and tracks at 1/8 LSB a cycle. It returns to the start gain when a
crossing breaks the prediction, because a slipping ring reverses its decisions at the beat.
The sequencer's states, the band search and the windows are described in rtl/registers.md.

## Registers

Registers are written on the rising edge of `ref` with `reg_sel` and `reg_we` high.

| Address | Name | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | start | write 1 | 0 | Restarts the sequence from the band search with the ratio now in RATIO. Reads as 0. |
| | | 1 | track | read/write | 1 | Lets the integrator move the fine code. With 0 the code holds while the snapshots are still decoded and checked. |
| | | 2 | preset | write 1 | 0 | Loads band and fine from PRESET, enables injection for the mode of RATIO and releases the output at once. Reads as 0. |
| | | 3 | bypass | read/write | 0 | Drives `out_sel` to 2'b10 (reference) whatever the sequencer does. |
| 0x1 | RATIO | 5:0 | ratio | read/write | 32 | N, for an output of N/4 times the reference. |
| 0x2 | STATUS | 0 | locked | read | 0 | Lock detector holds. |
| | | 1 | quarter_failed | read | 0 | Quarter lock timed out and the output runs at N - 1. |
| | | 2 | cal_failed | read | 0 | The sequence gave up, with the output stopped. |
| | | 3 | ref_lost | read | 0 | The reference monitor holds the codes. |
| | | 4 | ratio_error | read | 0 | The last write to RATIO was refused. |
| | | 5 | released | read | 0 | `out_sel` is 2'b01. |
| | | 11:8 | state | read | 0 | Sequencer state (see below). |
| 0x3 | CODES | 15:10 | band | read | 32 | Band code in use. |
| | | 9:0 | fine | read | 512 | Fine code of the integrator. |
| 0x4 | WINDOW | 1:0 | window_shift | read/write | 0 | Divides every count window and the lock timeout by 2^window_shift. |
| 0x5 | GAIN | 3:0 | start_shift | read/write | 9 | Acquisition gain of the integrator. |
| | | 7:4 | track_shift | read/write | 4 | Tracking gain of the integrator. |
| 0x6 | TRIM | 1:0 | pw_trim | read/write | 2'b10 | Pulse width trim. |
| 0x7 | PULL | 15:0 | pull | read | 0 | Injection pull recorded at the last lock, in fine LSB, two's complement. |
| 0x8 | PRESET | 15:10 | band | read/write | 32 | Band for the preset command. |
| | | 9:0 | fine | read/write | 512 | Fine code for the preset command. |
| 0x9 | FALLBACK | 15:10 | band | read | 0 | Band saved from the fallback lock of a quarter ratio. |
| | | 9:0 | fine | read | 0 | Tracked fine code saved with it. |
| 0xA | SEARCH | 15:10 | band | read | 32 | Band of the current target. |
| | | 9:0 | fine | read | 512 | Fine code found by its search with injection off. |

## Benches and the loop's two runs

| Bench | What it runs | Rows |
|---|---|---|
| bands | Ring with its pair loads, every band at both fine ends, supply sensitivity, then the sequencer's own band search on that table in Icarus | band_low, band_high, band_overlap, band_search |
| loop | The two-run form at 29/4 in quarter mode (below) | lock rows, model_agreement, decision margin, quarter β, lock range, pull |
| model | Block characterisation on transistors at 3.2 GHz (fine slope, band step, seeded sampler offsets, and the phase response of one pulse, from whose runs the sampler polarity and swing are also read), then cold starts to 8 in fallback in the model with the whole logic, from both capture points, and a drift run with seeded sampler offsets | model_lock_fallback, model_lock_fallback_wander |
| logic | Reset test of the whole logic in Icarus, then 15 cases of the whole logic (Verilator through d_cosim) around the model at typical | logic_reset, logic_bench, logic_cases |
| pulse, sampler, sampler_mismatch, tap_buf, div8, clk_mux, startup, ring | Block decks and the sampler's seeded offset search | project rows |

The whole transistor loop costs 26 s of one thread a reference cycle on a loaded machine, so a
settled run with a 40-cycle window takes over 30 minutes a corner. The loop bench therefore
runs the specification's two-run form at every corner. The first run is the model fitted at that
corner to transistor runs made in the same bench (fine slope, and the phase response of one pulse
with A and B fired together), which starts from the free-running code 150 degrees past A
rising, settles for 320 reference cycles, and gives the frequency error and the wander over the
last 40. The second run is the transistor loop with the tracking RTL, started in lock at the
model's settled code with A rising at the sampler's decision instant, which shows the output
count over whole four-cycle patterns and the correction after a 20 ps reference step. The same
step in the model gives the agreement row. `make loop-corners` runs the whole transistor loop
at every corner instead, and doc/loop_corners.md records its results.

## Logic bench

The logic bench closes the whole control logic's loops around the model at the typical corner.
The logic is compiled once with Verilator into a d_cosim library, and each case is one
ngspice run of the model (table in model/table_tt.json, generated by model/export_table.py from
a model bench run at typical, with the band line and supply gain of the bands bench at typical)
with its own register writes and checks. Every case that releases the output also checks that
it was released in lock, with the right injection mode and no failure flag, that the ring lies
within 20 ppm of its ratio over the last 40 reference cycles, and that no output pulse is under
40 % of its period.

| Case | What it shows |
|---|---|
| capture_0 to capture_3 | Injection started at each of the four crossings, quarter lock at 29/4 |
| cold_25, cold_29, cold_39 | Cold starts with shortened windows, fallback and quarter codes in different bands |
| slow_ring | Cold start to 24/4 on the product's own windows, with a ring scaled so that its band search meets 1.6 GHz |
| quarter_failure | Quarter injection removed, return to 28/4 in fallback with no runt |
| reference_loss | Reference stopped for 40 cycles, injection off within 10.5 div_clk cycles, codes held within 0.15 %, output stopped before the relock |
| short_gap | Gap one cycle shorter than the loss threshold, no loss flagged |
| supply_step | 1 % supply step in quarter lock, lost-lock exit and relock |
| slipping | Ring 0.3 % off with tracking off, lock never reported |
| ratio_range | Ratios 23 and 41 refused |
| calibration_failure | Ring too slow for any band, cal_failed with the output stopped |

The bench prints logic.failed_checks and logic.cases_run. It starts no new case after a failed
check, and counts every case that it did not start as a failed check, so a failing logic costs
about a minute of CI time instead of fourteen. The short gap ends the lock (see the pending
list), and the case accepts a relock after it, as the Icarus testbench does.

## Results

The loop, model and logic figures below come from `signoff sim BENCH --corner CORNER` runs of
this revision's benches, one corner at a time. The bands figures come from the whole
`signoff run` of a clean clone of the previous revision, and the other block figures from
earlier single-corner runs of unchanged blocks. The Source column says whether a figure comes
from the schematic (transistors, pre-layout, kit cells from the kit's schematic netlist with
estimated wire loads) or from the behavioural model fitted in the same bench at that corner.
The whole `signoff run` of a clean clone is the record that sign-off judges
(build/signoff/ocafracmult/report.json), and every unmet figure stands on the pending list with
its reason.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band | 0.980 GHz | 0.707 GHz | 1.577 GHz | at most 2.4 GHz | schematic, bands |
| Highest frequency of the fastest band | 6.460 GHz | 5.601 GHz | 8.118 GHz | at least 4.0 GHz | schematic, bands |
| Smallest band overlap | 47.2 % | 33.2 % | 60.6 % | at least 10 % | schematic, bands |
| Worst band-search margin, 24/4 to 40/4 | 3.50 % | 1.55 % | 4.71 % | at least 0 | schematic table, logic's search, bands |
| Supply sensitivity, mid band | 0.66 %/% | 0.95 %/% | 1.59 %/% | at most 0.8 %/% | schematic, bands |
| Frequency error at 29/4, quarter mode | 0.68 ppm | 0.10 ppm | 0.41 ppm | at most 20 ppm | model settling run, loop |
| Edge wander at 29/4, four cycles apart | 0.66 ps | 0.68 ps | 0.56 ps | at most 2 ps | model settling run, loop |
| Output count in lock, error over two four-cycle patterns | 0 | 0 | 0 | 0 | schematic run started in lock, loop |
| Correction after a 20 ps reference step | right sign | right sign | right sign | right sign | schematic run started in lock, loop |
| Model against transistors, 20 ps step over ten cycles | 13.4 % | 19.5 % | 13.5 % | at most 20 % | model and schematic, loop |
| Quarter β at the decision instant | 0.61 | 0.36 | 0.64 | 0.5 to 0.9 | schematic, loop |
| Quarter lock range | 0.73 % | 0.58 % | 0.71 % | at least 0.4 % | schematic, loop |
| Injection pull at the decision instant | -0.45 % | -0.34 % | -0.53 % | within ±1 % | schematic, loop |
| Decision instant, distance from the nearer lock-region edge | 21.9 ps | 24.9 ps | 14.1 ps | at least 8 ps | schematic, loop |
| Frequency error at 8, fallback, after a cold start | 0.39 ppm | 2.90 ppm | 0.46 ppm | at most 20 ppm | model, model |
| Edge wander at 8, fallback | 0.72 ps | 0.74 ps | 0.70 ps | at most 2 ps | model, model |
| Logic bench failed checks, cases run | 0, 15 | | | 0, at least 6 | model and logic, logic |
| Reset test, unknown outputs | 0 | | | 0 | Icarus, logic |
| Injection pulse width, trim 10 | 33.5 ps | 38.0 ps | 29.4 ps | 25 to 45 ps | schematic, pulse |
| Ring pair duty error, band 32 | 0.09 % | 0.07 % | 0.28 % | at most 5 % | schematic, ring |
| Sampler offset, 3 sigma of 30 seeds | 48.8 mV | 50.9 mV | 48.5 mV | at most 20 mV | schematic, sampler_mismatch |
| Sampler resolves 1 mV | yes | no | yes | must resolve | schematic, sampler |
| Clock mux narrowest pulse, mux alone | 49.2 % | 47.9 % | 49.7 % | at least 40 % | schematic, clk_mux |

The model bench figures at tt and ff come from runs with the cold starts at a 3 ps ceiling; the
cold starts now run at 10 ps, which moved the typical frequency error to 2.6 ppm and left the
wander within 0.003 ps in a rerun of the same fitted model. The loop bench runs the
specification's two-run form (see above), so its frequency error and wander come from the model
settling run, and its count, correction and β from transistors. Random jitter, spurs, holdover,
power, the mux bench on transistors and the logic's flow are not built yet.

## Set-up and test

The project needs ngspice 45 with the BSIM-CMG OSDI model, OpenVAF, the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog, Verilator with a C++ compiler, Yosys and `signoff`, this project's
sign-off command. Python
packages are installed into a local environment:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make check
```

`make check` converts the kit cells, builds and tests the logic, runs the pytest tests and then
`signoff run signoff/ocafracmult.toml`. The last line that `signoff` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, `signoff/pending`, with its reason. `make sim` runs the loop bench at the typical
corner and prints its figures. `make loop-corners` (the whole transistor loop) and
`make injection-corners` (the lock region with dense pulses) run at every corner outside CI.

Nothing is drawn on ASAP7, so a doubled wire load stands in for layout. `make wireload` runs
every bench at every corner with its own wire load and with twice it, and writes the margins to
doc/wire_load.md. `make crossings` runs each block's shortest testbench where process,
temperature, supply and passives cross, and writes doc/crossings.md. Both run outside CI. You
can narrow them (`WIRELOAD_ARGS="--bench pulse --corner tt_0p70v_25c"`), and tools/wireload.py
keeps its runs under build/wireload/, so a later run merges with the earlier ones or takes a
finished `signoff sim` folder with `--import`.
