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
`fine[9:0]`. In quarter mode it also routes the pulses. Both A and B fire while the crossing
prediction is being captured, and once three snapshots in a row follow it, each pulse goes to
the one pair whose crossing it will meet (A for crossings 0 and 2, B for 1 and 3), so that no
pair is shorted at its peak. A snapshot that breaks the prediction brings both pairs back. The
enables change on the falling edge of `ref`, so no pulse is cut or doubled. CONTROL bit 4
(both_pairs) keeps both pairs on every quarter pulse.

## Control logic

The logic (rtl/) runs on the reference clock, apart from the frequency counter and the
reference monitor, which run on `div_clk`. The sequencer searches band and fine code with the
output stopped and injection off, moves the fine code 13 LSB above the searched one (about the
pull, so that injection starts near the middle of the lock range), enables injection, and
releases the output once the lock detector holds. A quarter ratio first locks its fallback ratio (the half-integer ratio just
below) and keeps those codes for a return with `quarter_failed` set. Injection and tracking stop
on the edge that sets the quarter ratio, so no pulse is routed by a prediction made at the
fallback ratio. The tracking integrator
acquires at 4 LSB a cycle, drops one gear at each reversal of its decision while the crossings
follow the prediction, and tracks at 1/8 LSB a cycle. It returns to the start gain when a
crossing breaks the prediction, because a slipping ring reverses its decisions at the beat.
The sequencer's states, the band search and the windows are described in rtl/registers.md.

The ring's current comes from a bias that holds every current-setting device at a drain voltage
that does not move with the supply: a constant-gm core whose pmos drains sit above vbp, a
follower that drives vbp, a start-up released once the bias runs, and a DAC base under a
cascode whose gate sits one threshold below vdd. The ring moves 0.20, 0.38 and 0.21 % per % of
vdd at tt, ss and ff (bands bench). Each of the DAC's three gate lines (vbp, the base's gate
and the cascode's gate) reaches the DAC through a 1 MΩ low-pass to vdd, which keeps the bias
devices' noise out of the ring. The filters charge for about 27 µs after power-up at the
slow corner, so the control logic holds a start or preset written after reset until 16,384
reference cycles (41 µs) have passed, and STATUS bit 6 (feed_ready) then reads 1. The feed
bench runs that charge from a supply ramp at every corner. The transistor benches cannot run
41 µs, so each starts with the filters held at their lines by ideal copies for its first 3 ns,
as they stand after the wait (benches/simulator.py, feed_precharge).

## Registers

The register map, the modes and the start-up sequence are in the datasheet (doc/datasheet.md),
and the sequencer's states, the band search and the windows in rtl/registers.md.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| bands | Ring with its pair loads, every band at both fine ends, supply sensitivity, then the sequencer's own band search on that table in Icarus | band_low, band_high, band_overlap, band_search |
| loop | The two-run form at 29/4 in quarter mode with the product's routing: the phase responses of A alone and of A and B together on transistors, the model settling at each end of the decision bracket, and the transistor loop started in lock with the routing from the tracking RTL, with the sidebands of clk_out (doc/benches.md) | lock rows, model_agreement, decision margin, quarter β, lock range, pull, spur_quarter_schematic |
| model | Block characterisation on transistors at 3.2 GHz (fine slope, band step, seeded sampler offsets, and the phase response of one pulse, from whose runs the sampler polarity and swing are also read), then cold starts to 8 in fallback in the model from reset, through the sequencer's own band and fine search at window shift 2, from both capture points, and a drift run with seeded sampler offsets, and at typical the random-jitter estimate from ISF kicks and .noise (doc/noise_budget.md) | model_lock_fallback, model_lock_fallback_wander, model_search_lands, jitter rows |
| fallback_lock | One phase-response run of A alone with five coarse pulses and one free run on transistors at the model bench's 3.2 GHz preset codes, then the model fitted to them started in lock at 8 in fallback with the tracking RTL for 242 reference cycles (Benches, section Fallback lock bench). The planted sampler fault is aimed at its row | model_lock_preset |
| logic | Reset test of the whole logic in Icarus, the model bench's characterisation at typical with both band ends, the supply gain on transistors and the feed's step response on the bias and DAC, then 18 cases of the whole logic (Verilator through d_cosim) around the model fitted in the same run | logic_reset, logic_bench, logic_cases |
| holdover | Ring tuning and supply sensitivity at the 29/4 preset and short phase responses of A alone and of A and B together on transistors, then the whole logic in the model with the reference removed and the supply stepped by 1 % (doc/benches.md) | holdover |
| spur | Pulse path and ring under mismatch on transistors, the phase responses of A alone and of A and B together, then the model in quarter mode at 29/4 with the product's routing and the measured skews, its sidebands taken at every output edge up to half the output frequency (doc/benches.md) | spur_quarter |
| mux | The whole analog top with the whole logic through d_cosim on transistors, one chained run of 47 reference cycles through a release at 29/4, a 1 % supply step, a short gap, a stop, a release at the 28/4 fallback codes, a reference loss and the return (doc/benches.md) | mux_min_pulse, mux_events_seen |
| power | The whole analog top locked at 10 in fallback on transistors at typical, each block on its own supply branch, averaged over eight whole reference cycles | power_analog, power_shares, power_lock_count |
| flow | The kit's stock OpenROAD flow on the logic (flow/run.sh), then timing one corner at a time at the kit's slow and fast corners with a 5 % derate, and power at typical | flow rows, power_logic, flow_unconstrained |
| constraints | The kit's stock synthesis of the logic (`flow/run.sh constraints`), then check_setup on the synthesised netlist with the flow's constraints at the kit's slow and fast corners. The planted wrong-port clock fault is aimed at its row | synth_unconstrained |
| kick | Two rings from the same .ic, one strobed six times at spread phases through its samplers and one not, compared crossing by crossing | sampler_kick |
| feed | The bias and the DAC from a 1 ns supply ramp for 45 µs, the ring replaced by a resistor, and the time the ring current last leaves 0.05 % of its final value, then a 1 % supply step and the share of its static change in ring current that has arrived 10 ns and 100 ns after it | feed_settle |
| pulse, pulse_route, sampler, sampler_mismatch, tap_buf, div8, clk_mux, startup, ring | Block decks and the sampler's seeded offset search | project rows |

## Results

The datasheet (doc/datasheet.md) gives every row at every corner with its margin, the margin at
twice the wire load and the source of each figure.

<!-- binding rows: generated by tools/datasheet.py, do not edit by hand -->

The table gives the binding rows of the specification from the whole `signoff run` of a clean clone of commit 1259d2b (24 December 2026, last line SIGNOFF OPEN). A cell is left empty at a corner that its row does not judge.

| Row | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Source |
|---|---|---|---|---|---|
| band_low | 0.9944 GHz | 0.6957 GHz | 1.51 GHz | at most 2.4 GHz | schematic |
| band_high | 6.526 GHz | 5.606 GHz | 7.635 GHz | at least 4 GHz | schematic |
| band_overlap | 45.68 % | 40.03 % | 50.61 % | at least 10 % | schematic |
| band_search | 2.15 % | 0.74 % | 3.12 % | at least 0 % | schematic table, logic's search |
| lock_quarter_typical | 0.529 ppm |  |  | at most 20 ppm | model settling run |
| lock_quarter_wander_typical | 0.543 ps |  |  | at most 2 ps | model settling run |
| lock_quarter | 0.529 ppm | 0.702 ppm | 0.638 ppm | at most 20 ppm | model settling run |
| lock_quarter_wander | 0.543 ps | 0.707 ps | 0.385 ps | at most 2 ps | model settling run |
| model_lock_fallback | 1.002 ppm | 0.436 ppm | 0.566 ppm | at most 20 ppm | model |
| model_lock_fallback_wander | 0.613 ps | 0.825 ps | 0.443 ps | at most 2 ps | model |
| model_agreement | 4.84 % | 5.05 % | 8.74 % | at most 20 % | model and schematic |
| jitter_fallback | 0.621 ps |  |  | at most 3 ps | estimate from sensitivities and device noise |
| jitter_quarter | 0.632 ps |  |  | at most 4.5 ps | estimate from sensitivities and device noise |
| jitter_quarter_stretch | 0.632 ps |  |  | at most 4 ps (stretch, gates nothing) | estimate from sensitivities and device noise |
| spur_quarter | -42.12 dBc | -51.12 dBc | -41.47 dBc | at most -30 dBc | model |
| mux_min_pulse | 48.37 % | 48.35 % | 46.61 % | at least 40 % | schematic |
| holdover | 0.309 % | 0.4143 % | 0.3762 % | at most 2 % | model |
| power_analog | 0.9489 mW |  |  | at most 14 mW | schematic |
| power_logic | 1.12 mW |  |  | at most 14 mW | routed logic |
| logic_bench | 1 |  |  | at most 0 | model fitted in the same run |
| logic_cases | 19 |  |  | at least 6 | model fitted in the same run |
| logic_reset | 0 |  |  | at most 0 | Icarus |
| flow_route | 0 |  |  | at most 0 | routed logic |
| flow_setup_slow | 0.0334 ns |  |  | at least 0 ns | routed logic |
| flow_hold_slow | 0.0446 ns |  |  | at least 0 ns | routed logic |
| flow_setup_fast | 0.3181 ns |  |  | at least 0 ns | routed logic |
| flow_hold_fast | 0.0194 ns |  |  | at least 0 ns | routed logic |

<!-- end of binding rows -->

Every figure above is with the product's routing of one pair a pulse in quarter lock. With
both pairs on every pulse (CONTROL bit 4) the transistor run's largest sideband is -28.0, -36.8
and -29.7 dBc at tt, ss and ff (`make routing-both`), and the datasheet's section Quarter routing
compares the two forms. The quarter β at ss, the sampler offset and the unary DAC's tracking
span are missed and stand on the pending list with their reasons and recorded attempts, as do
CI's processor time and its estimated wall time on the slower machine. The loop bench runs the
specification's two-run form, so its frequency error and wander come from the model settling
run, and its count, correction, sidebands and β from transistors.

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

`make check` converts the kit cells, builds the logic, and then runs the logic's tests and the
pytest tests beside `signoff run signoff/ocafracmult.toml`, printing the tests' log once both
have ended. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the
pending list, `signoff/pending`, with its reason. `make flow` runs the logic's flow into
build/flow and `make power` the power bench. `make loop-corners` (the whole transistor loop),
`make injection-corners` (the lock region with dense pulses) and `make mux-long` (the mux bench
with three return phases and longer windows) run at every corner outside CI, and
doc/simulation_time.md records their results.

`make check` is sized for a machine with 8 cores. On an 8-core Xeon at 2.0 GHz, the slowest
machine it has run on, the whole CI script took 56 minutes of wall time and about 360
processor-minutes, so a 2-core machine of that kind would need about three hours, past CI's
limit of 120 minutes: such a machine is not served. doc/simulation_time.md gives every bench's
time as a multiple of one short reference run, so that you can tell from that run alone how
long the sign-off will take on your machine.

Nothing is drawn on ASAP7, so a doubled wire load stands in for layout. `make wireload` runs
every bench at every corner with its own wire load and with twice it, and writes the margins to
doc/wire_load.md. Most of its runs were made before the bias branch was doubled and have not
been repeated since. At twice the load the slow corner's model loses its quarter and fallback
lock and the slow corner's pulse is 52.8 ps wide, and doc/failures.md gives the cause of each.
On the supply-insensitive bias the fast corner's holdover error is 0.42 % at twice the load. `make crossings` runs each block's shortest testbench where process,
temperature, supply and passives cross, and writes doc/crossings.md. Both run outside CI. You
can narrow them (`WIRELOAD_ARGS="--bench pulse --corner tt_0p70v_25c"`), and tools/wireload.py
keeps each run's record with its figures under doc/records/, so a later run of a few benches
merges with the earlier ones. It can also take a finished `signoff sim` folder with `--import`.
