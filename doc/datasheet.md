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
The sequencer then runs the same steps for every target:

1. With injection off, it searches the band over 256-cycle windows of the frequency counter and
   the fine code by binary search, with the last two steps counted over 4096 reference cycles.
2. It enables injection, lets the integrator acquire and releases the output once the lock
   detector has held for a 1024-cycle window with every snapshot where it was predicted.
3. For a quarter ratio it first locks the fallback ratio (N - 1, the half-integer ratio just
   below), saves those codes, stops the output, searches again at the quarter frequency, enables
   both injected pairs and releases the output on quarter lock.

The output is never clocked by an unlocked ring and never runs faster than the requested ratio.
If quarter lock does not come within its timeout, the saved fallback codes come back, one pair
is injected, and the output is released at N - 1 with quarter_failed set. A band search that
cannot bracket its target ends in cal_failed with the output stopped. A loss of lock after
release (for example after a supply step larger than the lock range) stops the output with
acknowledge and starts the search again.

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
| 0x1 | RATIO | 5:0 | ratio | read/write | 32 | N, for an output of N/4 times the reference. |
| 0x2 | STATUS | 0 | locked | read | 0 | Lock detector holds. |
| | | 1 | quarter_failed | read | 0 | Quarter lock timed out and the output runs at N - 1. |
| | | 2 | cal_failed | read | 0 | The sequence gave up, with the output stopped. |
| | | 3 | ref_lost | read | 0 | The reference monitor holds the codes. |
| | | 4 | ratio_error | read | 0 | The last write to RATIO was refused. |
| | | 5 | released | read | 0 | `out_sel` is 2'b01. |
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

## Results

Every row of the specification and of the project at every corner follows, with its worst
margin over the corners, the worst margin at twice the wire load from doc/wire_load.md, and the
source of the figure. The table is generated by tools/datasheet.py from one whole `signoff run`
of a clean clone, which the line above the table names. The schematic is the transistor netlist,
pre-layout, with the kit cells from the kit's schematic netlists and estimated wire loads. The
model is the behavioural loop fitted in the same bench at the same corner. Nothing of the
clock multiplier is drawn on ASAP7, so there is no extracted figure, and the doubled wire load
stands in for layout. A margin at 2x shows as not run where the wire-load report has no run of
that row's bench. A row that is open stands on the pending list (signoff/pending) with its
reason, and only a run whose last line is SIGNOFF PASS is signed off.

<!-- results table: generated by tools/datasheet.py, do not edit by hand -->
<!-- end of results table -->

## Plots

The plots are generated by tools/plots.py (`make plots`) from the same whole `signoff run` as
the results table. The tuning curves give the fine range of every band at each corner, from the
bands bench (schematic).

![Fine range of every band](plots/tuning.png)

The lock transient is the loop bench's transistor run at typical (schematic, the whole
analog top with the tracking RTL), started in quarter lock at 29/4, with the 20 ps reference
step and the fine code that the integrator drives.

![Lock transient at typical](plots/lock_tt.png)
