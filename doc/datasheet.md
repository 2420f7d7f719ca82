# ocafracmult datasheet

ocafracmult multiplies a 400 MHz reference by N/4 (N = 24 to 40) to give the 2.4 to 4.0 GHz
fabric clock of a network-on-chip in 100 MHz steps. It is built on ASAP7 at 0.7 V ±5 % from
-40 to 125 °C, and it is a pre-layout design on the kit's predictive models.

A six-stage latch-coupled differential ring gives twelve phases 30 degrees apart. Narrow
reference pulses short one differential pair of the ring at integer and half-integer ratios
(fallback mode), or two pairs 90 degrees apart at quarter-integer ratios (quarter mode), and
the ring locks to the pulses. A 6-bit capacitor bank selects the band and a 10-bit current DAC
tunes within it. Six sense-amplifier samplers read the ring's phase at every reference edge, and
a digital integrator moves the DAC so that the free-running ring stays centred under the
injection. A glitch-free mux switches the output between the ring, the reference (bypass) and
stop.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 400 MHz reference, CMOS levels |
| clk_out | out | Fabric clock, 2.4 to 4.0 GHz, into the 50 fF clock root |
| rst_n | in | Asynchronous reset, released synchronously to ref |
| reg_sel, reg_we, reg_addr[3:0], reg_wdata[15:0] | in | Register access on ref |
| reg_rdata[15:0] | out | Register read data |
| locked | out | The lock detector holds |
| quarter_failed | out | Quarter lock timed out and the output runs at the fallback ratio |
| cal_failed | out | The sequence gave up with the output stopped |
| ref_lost | out | The reference monitor has flagged a loss and holds the codes |

The analog top (spice/top.sp) and the control logic (rtl/ocafracmult_ctrl.sv) are delivered
as two views. Inside the macro they are joined by the band and fine codes, the injection enables
and gate, the pulse-width trim, the six sampler outputs, the divided ring clock (div_clk) and the
output select with its stop acknowledge. Every code enters the analog top through a kit inverter.

## Operation

After reset the output is stopped. You write the ratio N into RATIO and set start in CONTROL.
The DAC's gate filter needs up to 24 µs after power-up to charge, so a start or preset written
in the first 16,384 reference cycles after reset (41 µs) is held and taken when that wait
ends. STATUS bit 6 (feed_ready) reads 1 from then on. The sequencer then runs the same steps
for every target:

1. With injection off, it searches the band over 256-cycle windows of the frequency counter and
   the fine code by binary search, with the last two steps counted over 4096 reference cycles.
2. It loads the searched fine code plus 13 LSB, about the pull at the decision instant, so
   that the ring starts near the middle of its lock range rather than near its slow end. It
   then enables injection, lets the integrator acquire and releases the output once the lock
   detector has held for a 1024-cycle window with every snapshot where it was predicted. The
   pull in PULL is still counted from the searched code.
3. For a quarter ratio it first locks the fallback ratio (N - 1, the half-integer ratio just
   below), saves those codes, stops the output, searches again at the quarter frequency, enables
   injection and releases the output on quarter lock. Injection and tracking stop on the same
   reference edge that sets the quarter ratio, so no pulse reaches either pair between the
   fallback lock and the quarter search. Both A and B fire until the crossing
   prediction holds, and from then on each pulse goes to the one pair whose crossing it meets,
   A and B in turn. A snapshot that breaks the prediction brings both back until it holds again.

The output is never clocked by an unlocked ring and never runs faster than the requested ratio.
If quarter lock does not come within its timeout, the saved fallback codes come back, one pair
is injected, and the output is released at N - 1 with quarter_failed set. A band search that
cannot bracket its target ends in cal_failed with the output stopped. A loss of lock after
release (for example after a supply step larger than the lock range) stops the output with
acknowledge and starts the search again.

The ring's feed holds every current-setting device off its drain limit, so the ring moves 0.20,
0.38 and 0.21 % per % of vdd at tt, ss and ff (bands bench). The DAC's gate filters hold the
mirrors' gate-source voltage through a supply step, so a 1 % step reaches the ring in two
parts. A share arrives at once through the DAC's output conductance and the rest follows the
filters' pole. The shares within 100 ns are 0.50, 0.34 and 0.65 at tt, ss and ff (feed bench,
bias and DAC with a resistor for the ring), so the ring moves about 0.10, 0.13 and 0.13 % 100 ns
after the step against 0.20, 0.38 and 0.21 % once the filters have passed it on. The quarter
lock ranges are 0.61, 0.51 and 0.71 % (loop bench), so a 1 % step at any corner stays well
inside quarter lock. The logic bench's model takes the two-part response measured at its own
corner, and its supply_step case holds quarter lock at 29/4 through a 1 % step at tt, ss and ff
(`signoff sim` of the logic bench at each corner on commit ce8d462, CI runs it at tt). In
holdover the same step leaves the output 0.31, 0.41 and 0.38 % off at tt, ss and ff, a margin of
1.69, 1.59 and 1.62 % to the 2 % limit, and 0.42 % at ff with twice the wire load (holdover bench,
model fitted at each corner, `signoff sim` on commits 74c0ef7, 1271400 and 69bef1b). The results table below
gives every corner from one run.

When the reference is lost, the reference monitor (on div_clk) clears the injection gate within
a few div_clk cycles and the codes hold, less the injection pull recorded at lock, so the ring
runs on at its free-running frequency. When the reference returns, the output is stopped, the
fine code is searched again and the output is released on lock.

Bypass (CONTROL bit 3) drives the reference to clk_out whatever the sequencer does.

## Registers

Registers are written on the rising edge of `ref` with `reg_sel` and `reg_we` high. The
sequencer's states, the band search and the windows are described in rtl/registers.md.

| Address | Name | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | start | write 1 | 0 | Restarts the sequence from the band search with the ratio now in RATIO. Reads as 0. |
| | | 1 | track | read/write | 1 | Lets the integrator move the fine code. With 0 the code holds while the snapshots are still decoded and checked. |
| | | 2 | preset | write 1 | 0 | Loads band and fine from PRESET, enables injection for the mode of RATIO and releases the output at once. Reads as 0. |
| | | 3 | bypass | read/write | 0 | Drives `out_sel` to 2'b10 (reference) whatever the sequencer does. |
| | | 4 | both_pairs | read/write | 0 | Fires pairs A and B on every quarter pulse. With 0, each pulse goes to the one pair that the predicted crossing names once the prediction holds. |
| 0x1 | RATIO | 5:0 | ratio | read/write | 32 | N, for an output of N/4 times the reference. |
| 0x2 | STATUS | 0 | locked | read | 0 | Lock detector holds. |
| | | 1 | quarter_failed | read | 0 | Quarter lock timed out and the output runs at N - 1. |
| | | 2 | cal_failed | read | 0 | The sequence gave up, with the output stopped. |
| | | 3 | ref_lost | read | 0 | The reference monitor holds the codes. |
| | | 4 | ratio_error | read | 0 | The last write to RATIO was refused. |
| | | 5 | released | read | 0 | `out_sel` is 2'b01. |
| | | 6 | feed_ready | read | 0 | The 16,384-cycle power-up wait after reset has ended. |
| | | 11:8 | state | read | 0 | Sequencer state. |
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

Leave WINDOW, GAIN and PRESET at their reset values in the product. They exist so that
testbenches can run a sequence faster and start from known codes.

## Quarter routing

In quarter lock each pulse goes to the one pair whose crossing it meets, so neither pair is
shorted at its peak and the tracked code carries only the static pull of one pair. Both pairs
fire during capture and after a broken prediction, and CONTROL bit 4 keeps them on every pulse.
The table gives both forms at 29/4. The figures of one pair a pulse come from the clean clone of
commit c8d5749 (loop and spur benches). Those of both pairs come from `make routing-both` on the
same code before it was committed (the loop bench with both pairs on every pulse, one run a
corner), whose rows injection_pull and spur_quarter_schematic fail at tt and ff. β, the pull,
the lock range and the sidebands of clk_out are from transistors (schematic), and the model's
sideband is the spur bench's model with skews for one pair a pulse and the loop bench's model
settling run for both pairs.

| Figure at 29/4 | One pair a pulse, tt / ss / ff | Both pairs, tt / ss / ff |
|---|---|---|
| β at the worse end of the decision bracket | 0.530 / 0.431 / 0.575 | 0.575 / 0.412 / 0.630 |
| Pull at the worse end | -0.146 / -0.075 / -0.169 % | -0.644 / -0.293 / -0.511 % |
| Lock range | 0.704 / 0.604 / 0.584 % | 0.728 / 0.583 / 0.697 % |
| Largest sideband of clk_out, transistor run started in lock (400 MHz) | -42.1 / -42.8 / -39.5 dBc | -28.0 / -36.8 / -29.7 dBc |
| Largest sideband, model | -40.8 / -52.5 / -42.7 dBc | -26.9 / -33.9 / -29.0 dBc |
| Shortest output period, transistor run started in lock | 341.1 / 340.3 / 342.3 ps | 342.0 / 340.9 / 341.9 ps |

The router closes its timing at the shortest output period, 340.3 ps at ss with one pair a pulse
against the 344.8 ps of 2.9 GHz. β at ss stays under its 0.5 with either routing (on the
pending list), and a stronger injection at the slow corner is the repair.

## Power

Locked at 10 in fallback (4.0 GHz from 400 MHz, pair A injected) at tt_0p70v_25c, the analog
top draws 0.928 mW from vdd, averaged over eight whole reference cycles of a schematic run of the
whole top with the tracking logic at its tracking gain (power bench). The routed logic adds an
estimated 1.120 mW (flow bench of the clean clone of commit d64e2a6, typical Liberty,
vectorless, ref at 400 MHz and div_clk at 500 MHz), so the total is 2.05 mW against the
specification's 14 mW. The vectorless estimate follows the netlist's shape under the flow's
default toggle rates: the flow of commit 5148c3d gave 0.808 mW, and the quarter handover of
commit d64e2a6, which leaves the synthesised logic 6 cells smaller, raised its combinational
share from 0.44 to 0.70 mW. No simulated activity was taken.

| Block | Power at 4.0 GHz, typical | Plan's budget |
|---|---|---|
| Ring with its fine DAC and bias | 0.602 mW | 4.0 mW |
| Six tap buffers | 0.182 mW | 0.8 mW |
| Clock mux and output buffer into 50 fF | 0.130 mW | 0.6 mW |
| Divider | 0.006 mW | 0.4 mW |
| Pulse generator, selector and reference receiver | 0.006 mW | 0.6 mW |
| Samplers with the logic's input inverters | 0.003 mW | 0.1 mW |
| Control logic (flow, estimate) | 1.120 mW | 0.5 mW |

The figures are pre-layout with estimated wire loads, so extracted wiring will add to the buffer
and ring shares. The logic's estimate is about twice its budget, and the total still leaves
nearly 12 mW of the limit.

## Random jitter

Integrated from 1 to 200 MHz at typical, the random jitter is estimated at 0.62 ps rms in
fallback at 3.2 GHz (limit 3.0 ps) and 0.63 ps rms in quarter mode at 2.9 GHz (limit 4.5 ps,
stretch 4.0 ps), from the model bench at tt on the supply-insensitive bias
(`signoff sim signoff/ocafracmult.toml model --corner tt_0p70v_25c` on commit 69bef1b). This is
an estimate from sensitivities and device noise: the ring's impulse sensitivity comes from
charge kicks in a transistor transient, the device noise from .noise at 16 bias points of the
cycle, and the injection's measured per-cycle correction shapes the ring noise. That correction
is 0.45, the phase response of A alone, in both modes, because in quarter lock each pulse
reaches one pair. No transient run shows random jitter, because ngspice devices are silent in
transient. doc/noise_budget.md gives the method.

| Source | Fallback, 3.2 GHz | Quarter, 2.9 GHz | Plan's budget, fallback |
|---|---|---|---|
| Ring devices | 0.44 ps | 0.46 ps | 1.8 ps |
| DAC and bias | 0.38 ps | 0.37 ps | 0.5 ps |
| Tap and output buffers | 0.12 ps | 0.12 ps | 0.3 ps |
| Injection path | 0.15 ps | 0.15 ps | 0.5 ps |
| Reference (-150 dBc/Hz at 400 MHz, times N) | 0.14 ps | 0.14 ps | 0.2 ps |
| Total | 0.62 ps | 0.63 ps | 2.0 ps |

Each of the DAC's three gate lines reaches it through a 1 MΩ low-pass to vdd, so the bias
devices give 0.08 ps of the DAC and bias term and the DAC's own devices, mostly the cascoded
base, the rest. Before the filters the bias gave 2.50 ps of a 2.57 ps total.

## Output switching

clk_out changes source only between whole cycles, and it is held low while the output is
stopped. On the schematic of the whole analog top with the whole control logic, the mux bench
runs a preset release at 29/4, a 1 % supply step in quarter mode, a reference gap one edge short
of the loss threshold, a stop, a release at the 28/4 fallback codes, a reference loss and the
reference's return. The narrowest clk_out pulse was 48.4 % of the output period at tt and ss and
46.6 % at ff, against 40 % (clean clone of commit 1259d2b). When the reference is lost, the
monitor clears the injection within about 11 reference periods and the output runs on at the
held codes. When the reference returns after stopping low, its first rising edge still fires one
pulse into the injected pair, because the pulse generator retimes the gate only on a falling
reference edge, so the ring takes one phase step before the sequencer stops the output.

## Control logic implementation

The control logic (ocafracmult_ctrl) goes through the kit's stock OpenROAD flow on the ASAP7
RVT cells by one script (flow/run.sh, `make flow`). The routed block has about 3,850 cells on a
37 µm square, routes with no violation, and is timed one corner at a time with a 5 % derate:
38 ps of setup and 45 ps of hold slack at the kit's slow corner, 308 ps and 21 ps at its fast
corner, with no unconstrained endpoint. ref is constrained at 2.5 ns and div_clk at 985 ps, the
fastest ring frequency that band search can set (8.118 GHz at ff) over 8. The sampler outputs
arrive 64 to 177 ps after the rising edge of ref and are captured on its falling edge. The
constraints are described in doc/benches.md.

## Results

Every row of the specification and of the project at every corner follows, with its worst
margin over the corners, the worst margin at twice the wire load from doc/wire_load.md, and the
source of the figure. The table is generated by tools/datasheet.py from one whole `signoff run`
of a clean clone, which the line above the table names. The schematic is the transistor netlist,
pre-layout, with the kit cells from the kit's schematic netlists and estimated wire loads. The
model is the behavioural loop fitted in the same bench at the same corner. Nothing of the
clock multiplier is drawn on ASAP7, so there is no extracted figure, and the doubled wire load
stands in for layout. A margin at 2x shows as not run where the wire-load report has no run of
that row's bench. The wire-load runs were made before the bias branch was doubled (see
Random jitter) and before the quarter pulses were routed to one pair, and have not been repeated
since, so the 2x column belongs to the first cut of the bias and to both pairs on every pulse. A row that is open stands on the pending list (signoff/pending) with its reason, and only
a run whose last line is SIGNOFF PASS is signed off. model_agreement is nearest its limit at
ff, 17.68 % at cycle 2 against the model at the late end of a decision bracket 3 ps wide, because
the transistors correct a 20 ps step more slowly far from their lock point than the model,
matched at the decision instant, does.

<!-- results table: generated by tools/datasheet.py, do not edit by hand -->

Figures from the whole `signoff run` of a clean clone of commit 1259d2b (24 December 2026, last line SIGNOFF OPEN).

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Worst margin | Worst margin at 2x wire load | Source | State |
|---|---|---|---|---|---|---|---|---|
| band_low | at most 2.4 GHz | 0.9944 | 0.6957 | 1.51 | 0.8904 GHz | 0.8267 | schematic, bands | met |
| band_high | at least 4 GHz | 6.526 | 5.606 | 7.635 | 1.606 GHz | 1.357 | schematic, bands | met |
| band_overlap | at least 10 % | 45.68 | 40.03 | 50.61 | 30.03 % | 28.7 | schematic, bands | met |
| band_search | at least 0 % | 2.15 | 0.74 | 3.12 | 0.74 % | 0.75 | schematic table, logic's search, bands | met |
| lock_quarter_typical | at most 20 ppm | 0.529 |  |  | 19.47 ppm | 19.21 | model settling run, loop | met |
| lock_quarter_wander_typical | at most 2 ps | 0.543 |  |  | 1.457 ps | 1.372 | model settling run, loop | met |
| lock_quarter | at most 20 ppm | 0.529 | 0.702 | 0.638 | 19.3 ppm | -4780 | model settling run, loop | met |
| lock_quarter_wander | at most 2 ps | 0.543 | 0.707 | 0.385 | 1.293 ps | -299.4 | model settling run, loop | met |
| model_lock_fallback | at most 20 ppm | 1.002 | 0.436 | 0.566 | 19 ppm | -7771 | model, model | met |
| model_lock_fallback_wander | at most 2 ps | 0.613 | 0.825 | 0.443 | 1.175 ps | -240.1 | model, model | met |
| model_agreement | at most 20 % | 4.84 | 5.05 | 8.74 | 11.26 % | -452.7 | model and schematic, loop | met |
| jitter_fallback | at most 3 ps | 0.621 |  |  | 2.379 ps | not run | estimate from sensitivities and device noise, model | met |
| jitter_quarter | at most 4.5 ps | 0.632 |  |  | 3.868 ps | not run | estimate from sensitivities and device noise, model | met |
| jitter_quarter_stretch | at most 4 ps | 0.632 |  |  | 3.368 ps | not run | estimate from sensitivities and device noise, model | stretch, gates nothing |
| spur_quarter | at most -30 dBc | -42.12 | -51.12 | -41.47 | 11.47 dBc | 12.8 | model, spur | met |
| mux_min_pulse | at least 40 % | 48.37 | 48.35 | 46.61 | 6.612 % | not run | schematic, mux | met |
| holdover | at most 2 % | 0.309 | 0.4143 | 0.3762 | 1.586 % | 0.6479 | model, holdover | met |
| power_analog | at most 14 mW | 0.9489 |  |  | 13.05 mW | not run | schematic, power | met |
| power_logic | at most 14 mW | 1.12 |  |  | 12.88 mW | not run | routed logic, flow | met |
| logic_bench | at most 0 | 1 |  |  | -1 | not run | model fitted in the same run, logic | open, on the pending list |
| logic_cases | at least 6 | 19 |  |  | 13 | not run | model fitted in the same run, logic | met |
| logic_reset | at most 0 | 0 |  |  | 0 | not run | Icarus, logic | met |
| flow_route | at most 0 | 0 |  |  | 0 | not run | routed logic, flow | met |
| flow_setup_slow | at least 0 ns | 0.0334 |  |  | 0.0334 ns | not run | routed logic, flow | met |
| flow_hold_slow | at least 0 ns | 0.0446 |  |  | 0.0446 ns | not run | routed logic, flow | met |
| flow_setup_fast | at least 0 ns | 0.3181 |  |  | 0.3181 ns | not run | routed logic, flow | met |
| flow_hold_fast | at least 0 ns | 0.0194 |  |  | 0.0194 ns | not run | routed logic, flow | met |
| pulse_width | 25 to 45 ps | 34.16 | 38.93 | 29.92 | 4.92 ps | -7.79 | schematic, pulse | met |
| pulse_gated | at most 10 % | 0.005877 | 0.01274 | 0.007955 | 9.987 % | 9.988 | schematic, pulse | met |
| pulse_route_errors | at most 0 | 0 | 0 | 0 | 0 | not run | schematic, pulse_route | met |
| pulse_route_width | at most 1 ps | 0.112 | 0.055 | 0.115 | 0.885 ps | not run | schematic, pulse_route | met |
| pulse_route_off | at most 10 % | 0.1326 | 0.151 | 0.144 | 9.849 % | not run | schematic, pulse_route | met |
| sampler_offset | at most 20 mV | 48.21 | 49.95 | 47.99 | -29.95 mV | -28.75 | schematic, sampler_mismatch | open, on the pending list |
| dac_track_step_min | at least 0 | 0.1229 | 0.4338 | -0.1095 | -0.1095 | not run | schematic, dac | open, on the pending list |
| dac_track_step_max | at most 2 | 1.883 | 1.57 | 2.309 | -0.3091 | not run | schematic, dac | open, on the pending list |
| dac_track_span | at least 0.6 % | 0.4467 | 0.6444 | 0.3346 | -0.2654 % | not run | schematic, dac | open, on the pending list |
| dac_recentre_jump | at most 0.046 % | 0.03548 | 0.04339 | 0.03912 | 0.00261 % | not run | schematic, dac | met |
| sampler_resolves | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, sampler | met |
| tap_swing | at least 90 % | 103.5 | 102.6 | 103.5 | 12.59 % | 12.16 | schematic, tap_buf | met |
| tap_duty | 45 to 55 % | 50.95 | 50.85 | 51.12 | 3.883 % | 3.693 | schematic, tap_buf | met |
| div8_toggle | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, div8 | met |
| mux_switch_pulse | at least 40 % | 49.2 | 47.88 | 49.69 | 7.879 % | 7.86 | schematic, clk_mux | met |
| mux_stop_ack | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, clk_mux | met |
| out_duty | 45 to 55 % | 49.23 | 47.94 | 49.71 | 2.936 % | 2.918 | schematic, clk_mux | met |
| supply_sensitivity | at most 0.8 | 0.201 | 0.382 | 0.207 | 0.418 | -0.779 | schematic, bands | met |
| ring_start_latched | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, startup | met |
| ring_start_ramp | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, startup | met |
| feed_settle | at most 40.96 us | 19.36 | 27.36 | 12.24 | 13.6 us | not run | schematic, feed | met |
| search_divider | at least 1 | 1 | 1 | 1 | 0 | 0 | schematic, bands | met |
| sampler_kick | at most 1 ps | 0.534 | 0.541 | 0.513 | 0.459 ps | 0.445 | schematic, kick | met |
| ring_pair_duty | at most 5 % | 0.1559 | 0.06527 | 0.2597 | 4.74 % | 4.592 | schematic, ring | met |
| model_search_lands | at least 0 % | 0.299 | 0.257 | 0.103 | 0.103 % | not run | model, model | met |
| jitter_feed_fallback | at most 0.5 ps | 0.376 |  |  | 0.124 ps | not run | estimate from sensitivities and device noise, model | met |
| jitter_feed_quarter | at most 0.5 ps | 0.368 |  |  | 0.132 ps | not run | estimate from sensitivities and device noise, model | met |
| model_lock_preset | at most 20 ppm | 4.972 | 0.625 | 0.707 | 15.03 ppm | not run | model, fallback_lock | met |
| loop_lock_count | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic, loop | met |
| loop_lock_correction | at least 1 | 1 | 1 | 1 | 0 | -2 | schematic, loop | met |
| decision_margin | at least 8 ps | 13.37 | 23.05 | 17.8 | 5.366 ps | 9.162 | schematic, loop | met |
| beta_quarter | 0.5 to 0.9 | 0.5189 | 0.3736 | 0.6179 | -0.1264 | -0.1018 | schematic, loop | open, on the pending list |
| lock_range_quarter | at least 0.4 % | 0.6142 | 0.5126 | 0.7127 | 0.1126 % | 0.2779 | schematic, loop | met |
| injection_pull | -0.2 to 0.2 % | -0.1467 | -0.0403 | -0.1859 | 0.0141 % | -0.3944 | schematic, loop | met |
| spur_quarter_schematic | at most -30 dBc | -42.41 | -43.59 | -38.87 | 8.87 dBc | not run | schematic, loop | met |
| power_shares | at most 1 % | 2.81e-13 |  |  | 1 % | not run | schematic, power | met |
| power_lock_count | at most 0 | 0 |  |  | 0 | not run | schematic, power | met |
| flow_unconstrained | at most 0 | 0 |  |  | 0 | not run | routed logic, flow | met |
| synth_unconstrained | at most 0 | 0 |  |  | 0 | not run | synthesised logic, constraints | met |
| mux_events_seen | at least 7 | 7 | 7 | 7 | 0 | not run | schematic, mux | met |

Goals, as the run's report gives them:

- total_power_mw: pass, 2.0689 (at most 14)

<!-- end of results table -->

## Plots

The plots are generated by tools/plots.py (`make plots`) from a whole `signoff run`. The ones
here come from the clean clone of commit 6d4c2a4, before the quarter pulses were routed to one
pair, and were not made again from the run of the results table, so the lock transient shows
both pairs fired on every pulse. The tuning curves give the fine range of every band at each corner, from the
bands bench (schematic).

![Fine range of every band](plots/tuning.png)

The phase noise by source is the model bench's estimate at typical, in both modes.

![Phase noise by source](plots/phase_noise.png)

The lock transient is the loop bench's transistor run at typical (schematic, the whole
analog top with the tracking RTL), started in quarter lock at 29/4, with the 20 ps reference
step and the fine code that the integrator drives.

![Lock transient at typical](plots/lock_tt.png)
