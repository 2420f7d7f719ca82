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

The register map, the modes and the start-up sequence are in the datasheet (doc/datasheet.md),
and the sequencer's states, the band search and the windows in rtl/registers.md.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| bands | Ring with its pair loads, every band at both fine ends, supply sensitivity, then the sequencer's own band search on that table in Icarus | band_low, band_high, band_overlap, band_search |
| loop | The two-run form at 29/4 in quarter mode (doc/benches.md) | lock rows, model_agreement, decision margin, quarter β, lock range, pull |
| model | Block characterisation on transistors at 3.2 GHz (fine slope, band step, seeded sampler offsets, and the phase response of one pulse, from whose runs the sampler polarity and swing are also read), then cold starts to 8 in fallback in the model from reset, through the sequencer's own band and fine search at window shift 2, from both capture points, and a drift run with seeded sampler offsets, and at typical the random-jitter estimate from ISF kicks and .noise (doc/noise_budget.md) | model_lock_fallback, model_lock_fallback_wander, model_search_lands, jitter rows |
| logic | Reset test of the whole logic in Icarus, the model bench's characterisation at typical with both band ends and the supply gain on transistors, then 15 cases of the whole logic (Verilator through d_cosim) around the model fitted in the same run | logic_reset, logic_bench, logic_cases |
| holdover | Ring tuning and supply sensitivity at the 29/4 preset and a short quarter phase response on transistors, then the whole logic in the model with the reference removed and the supply stepped by 1 % (doc/benches.md) | holdover |
| spur | Pulse path and ring under mismatch on transistors, the quarter phase response, then the model in quarter mode at 29/4 with the measured skews (doc/benches.md) | spur_quarter |
| mux | The whole analog top with the whole logic through d_cosim on transistors, one chained run of 47 reference cycles through a release at 29/4, a 1 % supply step, a short gap, a stop, a release at the 28/4 fallback codes, a reference loss and the return (doc/benches.md) | mux_min_pulse, mux_events_seen |
| power | The whole analog top locked at 10 in fallback on transistors at typical, each block on its own supply branch, averaged over eight whole reference cycles | power_analog, power_shares, power_lock_count |
| flow | The kit's stock OpenROAD flow on the logic (flow/run.sh), then timing one corner at a time at the kit's slow and fast corners with a 5 % derate, and power at typical | flow rows, power_logic, flow_unconstrained |
| kick | Two rings from the same .ic, one strobed six times at spread phases through its samplers and one not, compared crossing by crossing | sampler_kick |
| pulse, sampler, sampler_mismatch, tap_buf, div8, clk_mux, startup, ring | Block decks and the sampler's seeded offset search | project rows |

## Results

The loop, model, logic, holdover and spur figures below come from `signoff sim BENCH --corner
CORNER` of this revision's benches, run on 21 December 2026. Every other figure comes from the
runs at the corners' own wire load (1x) in doc/wire_load.md, made on the same circuits (the
buffered sampler latch and the resized selector drivers) with the previous revision's benches.
The wire-load report still holds the previous benches' loop, model, holdover and spur figures
and has not been run again with this revision's. The Source column says whether a figure comes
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
| Worst band-search margin, 24/4 to 40/4 | 2.67 % | 1.55 % | 4.71 % | at least 0 | schematic table, logic's search, bands |
| Supply sensitivity, mid band | 0.66 %/% | 0.95 %/% | 1.58 %/% | at most 0.8 %/% | schematic, bands |
| Frequency error at 29/4, quarter mode, worse end | 1.03 ppm | 0.81 ppm | 0.55 ppm | at most 20 ppm | model settling run, loop |
| Edge wander at 29/4, four cycles apart, worse end | 0.59 ps | 0.58 ps | 0.48 ps | at most 2 ps | model settling run, loop |
| Output count in lock, error over two four-cycle patterns | 0 | 0 | 0 | 0 | schematic run started in lock, loop |
| Correction after a 20 ps reference step | right sign | right sign | right sign | right sign | schematic run started in lock, loop |
| Model against transistors, 20 ps step over ten cycles, worse end | 15.3 % (cycle 1) | 7.4 % (cycle 2) | 14.5 % (cycle 0) | at most 20 % | model and schematic, loop |
| Quarter β at the worse end of the decision bracket (other end) | 0.469 (0.617) | 0.418 (0.518) | 0.635 (0.645) | 0.5 to 0.9 | schematic, loop |
| Quarter lock range | 0.73 % | 0.58 % | 0.70 % | at least 0.4 % | schematic, loop |
| Injection pull at the worse end of the decision bracket | -0.48 % | -0.30 % | -0.54 % | within ±1 % | schematic, loop |
| Decision instant, distance from the nearer lock-region edge, worse end | 15.4 ps | 15.7 ps | 16.4 ps | at least 8 ps | schematic, loop |
| Largest spur at 29/4, quarter mode, 100 to 300 MHz | -45.5 dBc | -48.7 dBc | -43.9 dBc | at most -30 dBc | model with skews from the schematic, spur |
| A-to-B pulse skew, larger of 3 sigma and the worst of 30 seeds | 0.38 ps | 0.51 ps | 0.30 ps | 3 ps budget | schematic, spur |
| Ring pair spacing, larger of 3 sigma and the worst of 30 seeds | 1.73 ps | 1.61 ps | 1.86 ps | 2 ps budget | schematic, spur |
| Frequency error at 8, fallback, after a cold start that searches | 0.90 ppm | 0.37 ppm | 0.68 ppm | at most 20 ppm | model, model |
| Edge wander at 8, fallback | 0.56 ps | 0.63 ps | 0.50 ps | at most 2 ps | model, model |
| Searched fine code's margin inside the fallback lock range | 0.080 % | 0.119 % | 0.182 % | at least 0 | model, model |
| Logic bench failed checks, cases run | 0, 15 | | | 0, at least 6 | model fitted in the same run, and logic, logic |
| Reset test, unknown outputs | 0 | | | 0 | Icarus, logic |
| Injection pulse width, trim 10 | 34.2 ps | 38.9 ps | 29.9 ps | 25 to 45 ps | schematic, pulse |
| Ring pair duty error, band 32 | 0.09 % | 0.07 % | 0.28 % | at most 5 % | schematic, ring |
| Sampler offset, 3 sigma of 30 seeds | 48.2 mV | 50.0 mV | 48.0 mV | at most 20 mV | schematic, sampler_mismatch |
| Sampler resolves 1 mV | yes | yes | yes | must resolve | schematic, sampler |
| Ring crossing moved by one strobe edge | 0.56 ps | 0.39 ps | 0.36 ps | at most 1 ps | schematic, kick |
| Clock mux narrowest pulse, mux alone | 49.2 % | 47.9 % | 49.7 % | at least 40 % | schematic, clk_mux |
| Output frequency error in 10 µs after a reference loss with a 1 % supply step, worse end | 1.132 % | 1.349 % | 2.184 % | at most 2 % | model fitted at the corner, holdover |

The loop bench runs the specification's two-run form (see above), so its frequency error
and wander come from the model settling run, and its count, correction and β from transistors.
Where a figure depends on the decision instant, it is given at the worse end of the decision
bracket, as the rows judge it. beta_quarter at tt and ss and holdover at ff are missed there and
stand on the pending list. The holdover
and spur benches give their terms in their own sections above. Random jitter, power, the mux
bench on transistors and the logic's flow are not built yet.

## Set-up and test

The project needs ngspice 45 with the BSIM-CMG OSDI model, OpenVAF, the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 or later, and `signoff`, this project's
sign-off command. Each of the two commands below stands alone on a fresh machine, because the
Makefile first makes the Python environment that the benches use (build/venv, from
requirements.txt).

```
make sim      # the loop bench at the typical corner, printing its figures
make check    # the logic's tests, the pytest tests and the whole sign-off
```

`make check` converts the kit cells, builds and tests the logic, runs the pytest tests and then
`signoff run signoff/ocafracmult.toml`. The last line that `signoff` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, `signoff/pending`, with its reason. `make flow` runs the logic's flow into
build/flow and `make power` the power bench. `make loop-corners` (the whole transistor loop),
`make injection-corners` (the lock region with dense pulses) and `make mux-long` (the mux bench
with three return phases and longer windows) run at every corner outside CI, and
doc/simulation_time.md records their results.

Nothing is drawn on ASAP7, so a doubled wire load stands in for layout. `make wireload` runs
every bench at every corner with its own wire load and with twice it, and writes the margins to
doc/wire_load.md. At twice the load the slow corner's model loses its quarter and fallback
lock, the slow corner's pulse is 52.8 ps wide and the fast corner's holdover error is 2.04 %,
and doc/failures.md gives the cause of each. `make crossings` runs each block's shortest testbench where process,
temperature, supply and passives cross, and writes doc/crossings.md. Both run outside CI. You
can narrow them (`WIRELOAD_ARGS="--bench pulse --corner tt_0p70v_25c"`), and tools/wireload.py
keeps each run's record with its figures under doc/records/, so a later run of a few benches
merges with the earlier ones. It can also take a finished `signoff sim` folder with `--import`.
