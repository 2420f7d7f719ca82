# Simulation time

Every ngspice run uses one thread. The whole transistor loop (the analog top with every block
as transistors, the kit cells from their schematic netlist, and the tracking RTL through
d_cosim in Icarus) has 2,015 circuit equations and about 700 BSIM-CMG devices. Device
evaluation takes about 85 % of the run time, so the cost follows the number of time points and
Newton iterations, not the matrix size.

## Pilot timing

The pilot runs the whole loop for one and for three reference cycles at each corner, at band
32 and fine code 512, and takes the difference, so that the start-up and the netlist load drop
out. You run it as `python3 benches/bench.py pilot` with the `SIGNOFF_*` variables of a loop run
folder (header, netlist, folder, corner and vdd). It ran before the long loop runs, with four to five
other ngspice runs sharing the 8-core machine, so the figures carry about ±20 % of load noise.

| Corner | Time-step ceiling | One-cycle run | Cost per reference cycle |
|---|---|---|---|
| tt_0p70v_25c | 4 ps | 27.0 s | 18.7 s |
| ss_0p665v_125c | 4 ps | 26.8 s | 14.9 s |
| ff_0p735v_m40c | 4 ps | failed: time step collapsed at 3.06 ns | |
| ff_0p735v_m40c | 3 ps | 36.5 s | 15.7 s |
| ff_0p735v_m40c | 2 ps | 43.0 s | 28.9 s |

Every corner now runs with a 3 ps ceiling (over 100 time points a ring cycle at 2.9 GHz), and a
run whose time step collapses is run once more at 1.5 ps. ngspice lowers the truncation tolerance to 1 when XSPICE
devices are present, and that holds in every loop run.

Two earlier costs set this arrangement. With the kit cells taken from the kit's extracted
netlist the top had 7,697 equations and its operating point failed, and even a 1 ns run took
23 s. The first whole-loop run (84 reference cycles at a 4 ps ceiling, typical corner) took
27 minutes for the loop alone, so together with its code search it overran the 30-minute bench
limit.

## What CI must fit

CI stops at 120 minutes, and a revision lands only if its CI passes on the machine it gets.
The sign-off is sized on the slowest machine it has met, an 8-core Xeon at 2.0 GHz: the whole
`bash .ci/run` must end within 60 minutes of wall time there, and take at most 110
processor-minutes on the fastest machine recorded here. Every bench in
signoff/ocafracmult.toml has a time-out of its own, `minutes`, which signoff multiplies by its
patience of 3. Each `minutes` is at least the bench's slowest recorded run, so that the time-out
is at least three times it and the bench stays under a third of its time-out, and at most 30, so
that a bench that hangs still gets a verdict 90 minutes after it starts, inside CI's 120. A
2-core machine of the slower kind would need about three hours and is not served (README,
Set-up and test). Nothing in a bench is limited by seconds: every run is limited by reference
cycles, time points or iterations.

The earlier budget of 180 core-minutes on 8 cores, under which most of the records below were
taken, assumed that a 2-core machine was as fast as the one measured. It no longer applies.

## Reference run

One short run tells a slow machine from a slow bench: the ring bench at tt_0p70v_25c,
`signoff sim signoff/ocafracmult.toml ring --corner tt_0p70v_25c`, run alone on the idle
machine after `make kit rtl venv` (one ngspice thread; a free run of the ring with its DAC,
bias, switches, sampler and buffers). Bench times below are also given as multiples of it.

| Processor (lscpu model name) | Cores | Reference run | How it was taken |
|---|---|---|---|
| Intel(R) Xeon(R) Processor @ 2.00GHz | 8 | 26.0 s of wall time, 26.8 s user | one run, 22 December 2026 |
| AMD EPYC | 8 | 13.2 s of wall time, 13.9 s user | median of three runs (14.8, 13.2 and 13.2 s), 22 December 2026 |

By this run the Xeon is about twice as slow as the EPYC. The limits take the Xeon at about 2.6
times the processor time of the fastest machine recorded for the same work, and the fewest
processor-minutes recorded here for a whole CI run with the mux, power and flow benches are
161.3 (the clean clone of commit 8d67f43 below, on a machine whose processor was not recorded).

## Clean clones on the two machines

A clean clone of commit 7638d70 ran `bash .ci/run` with an empty HOME and a read-only copy of
the shared documents beside it, alone on the idle 8-core AMD EPYC, on 22 December 2026. It took
21 minutes 40 seconds of wall time and 147.5 processor-minutes (8,643 s user and 208 s system
for the whole script). The spec checks took 1,071 s and the faults 214 s; the last line was
SIGNOFF OPEN, with the four rows of the pending list failed and the four faults caught. Every
row printed in the datasheet's table printed the same value at its printed precision. The
table below comes from `python3 tools/benchtime.py build/signoff/ocafracmult --reference 13.2`
on that run's folder: each bench's wall time summed over its runs (corners), its slowest run,
and that run as a multiple of the EPYC's reference run. A bench that runs several ngspice runs
side by side (mux, model and spur), the flow on two threads and the logic bench's cases, three
at a time, take more processor time than their minutes here.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 3.5 | 3.5 | 16 |
| faults/ref_clock_port | constraints | 0.3 | 0.3 | 2 |
| faults/ring_latch_own_side | ring | 0.6 | 0.2 | 1 |
| faults/sampler_polarity | fallback_lock | 3.8 | 1.4 | 6 |
| spec | bands | 9.8 | 3.4 | 15 |
| spec | clk_mux | 3.6 | 1.4 | 6 |
| spec | constraints | 0.5 | 0.5 | 2 |
| spec | div8 | 1.1 | 0.4 | 2 |
| spec | fallback_lock | 4.4 | 1.6 | 7 |
| spec | flow | 8.1 | 8.1 | 37 |
| spec | holdover | 7.2 | 2.5 | 11 |
| spec | kick | 3.6 | 1.5 | 7 |
| spec | logic | 6.1 | 6.1 | 28 |
| spec | loop | 28.0 | 9.7 | 44 |
| spec | model | 19.0 | 8.6 | 39 |
| spec | mux | 29.9 | 10.8 | 49 |
| spec | power | 4.6 | 4.6 | 21 |
| spec | pulse | 1.3 | 0.5 | 2 |
| spec | ring | 0.9 | 0.3 | 1 |
| spec | sampler | 0.7 | 0.2 | 1 |
| spec | sampler_mismatch | 2.6 | 0.9 | 4 |
| spec | spur | 5.2 | 1.8 | 8 |
| spec | startup | 1.3 | 0.5 | 2 |
| spec | tap_buf | 0.0 | 0.0 | 0 |
| all | | 146.3 | | |

A clean clone of commit 785c2aa (the time-outs, the flow on two threads and the fallback lock
bench, before the spur and model benches ran their independent runs side by side) ran `bash
.ci/run` the same way on the 8-core Xeon at 2.0 GHz, on 22 December 2026. It took 56 minutes 22
seconds of wall time and 358.8 processor-minutes (21,170 s user and 356 s system), the spec
checks 2,801 s and the faults 515 s, and ended SIGNOFF OPEN with the same failed rows and all
four faults caught. Its run folder was not kept; the bench times written down from it are below,
with the slowest run as a multiple of the Xeon's reference run of 26.0 s.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| spec | mux | 73.2 | 26.2 | 60 |
| spec | loop | 71.1 | 24.8 | 57 |
| spec | model | 49.6 | 22.0 | 51 |
| spec | spur | 24.8 | 8.7 | 20 |
| spec | flow | 20.8 | 20.8 | 48 |
| spec | bands | 18.5 | 6.4 | 15 |
| spec | holdover | 17.3 | 5.8 | 13 |
| spec | logic | 15.3 | 15.3 | 35 |
| spec | fallback_lock | 12.0 | 4.1 | 9 |
| spec | power | 10.8 | 10.8 | 25 |
| faults/sampler_polarity | fallback_lock | 9.2 | 3.3 | 8 |
| faults/quarter_step | logic | 8.7 | 8.7 | 20 |
| faults/ring_latch_own_side | ring | 1.7 | | |
| faults/ref_clock_port | constraints | 0.8 | 0.8 | 2 |

On the Xeon the long benches took 1.0 to 1.3 times as many reference runs as on the EPYC
(the reference run is taken alone, the benches share the machine, and the model and spur
benches changed between the two commits), so the reference run predicts a bench's time on
another machine to about a third. Measured against the limits: the Xeon's wall time of 56 minutes 22 seconds is
within the 60 minutes, and every bench's slowest run on either machine is under its `minutes`
(the nearest are the mux chain at 26.2 of 30 and the model bench at 22.0 of 25, both on the
Xeon, before the model bench's free runs went side by side). The processor time is not within
its limit: 147.5 processor-minutes on the EPYC, the fastest machine recorded here by its
reference run, against 110.

The holdover row at ff printed 2.0701 % on the EPYC, as in the datasheet, and 2.0568 % on the
Xeon, in the runs of both commit d25f7b9 and commit 785c2aa; the model's runs behind it give a
different value on the two machines at that digit, and the cause has not been traced. The Xeon's
other rows were compared with its own run of d25f7b9 and were the same; they were not compared
one by one with the EPYC's.

## Clean clone with one pair a pulse

The routing of one pair a pulse made the loop bench measure two phase responses side by side
(A alone in two or three runs, A and B together in two), run its two model settling runs side by
side, and settle the transistor run started in lock for 21 cycles instead of 15, because the
capture pulses on both pairs push the crossing away from the lock point of one pair. The spur
and holdover benches measure A alone as well. A clean clone of commit c8d5749 ran `bash .ci/run`
with an empty HOME alone on the idle 8-core AMD EPYC on 22 December 2026. It took 35 minutes 19
seconds of wall time and 218.1 processor-minutes (12,830 s user and 253 s system), the spec
checks 1,888 s and the faults 207 s, and ended SIGNOFF OPEN with the three rows of the pending
list failed (sampler_offset, supply_sensitivity and beta_quarter) and the four faults caught. The
mux chain at ff collapsed at its 3 ps ceiling and finished at 2 ps (doc/failures.md). The table
is `python3 tools/benchtime.py build/signoff/ocafracmult --reference 13.2` on that run's folder.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 3.4 | 3.4 | 16 |
| faults/ref_clock_port | constraints | 0.4 | 0.4 | 2 |
| faults/ring_latch_own_side | ring | 0.6 | 0.2 | 1 |
| faults/sampler_polarity | fallback_lock | 3.6 | 1.2 | 6 |
| spec | bands | 16.8 | 5.8 | 26 |
| spec | clk_mux | 3.7 | 1.3 | 6 |
| spec | constraints | 0.4 | 0.4 | 2 |
| spec | div8 | 1.2 | 0.4 | 2 |
| spec | fallback_lock | 4.4 | 1.5 | 7 |
| spec | flow | 8.4 | 8.4 | 38 |
| spec | holdover | 12.9 | 4.5 | 21 |
| spec | kick | 3.6 | 1.4 | 6 |
| spec | logic | 6.7 | 6.7 | 31 |
| spec | loop | 49.8 | 17.8 | 81 |
| spec | model | 29.1 | 13.2 | 60 |
| spec | mux | 40.7 | 18.7 | 85 |
| spec | power | 5.0 | 5.0 | 23 |
| spec | pulse | 1.5 | 0.6 | 3 |
| spec | pulse_route | 3.2 | 1.1 | 5 |
| spec | ring | 1.0 | 0.3 | 2 |
| spec | sampler | 0.8 | 0.3 | 1 |
| spec | sampler_mismatch | 2.8 | 1.0 | 4 |
| spec | spur | 14.6 | 5.2 | 24 |
| spec | startup | 1.6 | 0.6 | 3 |
| spec | tap_buf | 0.1 | 0.0 | 0 |
| all | | 216.2 | | |

Every bench's slowest run is under its `minutes` on this machine (the nearest are the mux chain
at 18.7 of 30 and the loop at 17.8 of 30). This revision was not run on the Xeon. Scaled by the
2.5 times the EPYC's wall time that the Xeon took for commit 785c2aa, the whole run would take
about 88 minutes there against the 60 allowed, and the loop and mux benches about 45 minutes
each, still under their 90-minute time-outs. The processor time, 218.1 against 110, is further
over its limit than before. Both stand on the pending list.

## Clean clone with the quarter handover and the feed's jitter rows

A clean clone of commit d64e2a6 (the quarter handover, the reference loss in the quarter failure
case, the loop bench's routing check, vbp's settling in the start-up bench and the rows on the
feed's jitter term) ran `bash .ci/run` with an empty HOME alone on an 8-core AMD EPYC on
22 December 2026. It took 39 minutes 47 seconds of wall time and 228.2 processor-minutes
(13,522 s user and 172 s system), the spec checks 2,007 s and the faults 365 s, and ended
SIGNOFF OPEN with the five rows of the pending list failed (sampler_offset, supply_sensitivity,
beta_quarter, jitter_feed_fallback and jitter_feed_quarter) and the four faults caught. The
reference run on this machine took 22.4 s of wall time (median of five runs after a warm-up,
timed as whole processes, just after the clean clone), against 13.2 s on the EPYC of the run
above, so the two machines differ and their minutes do not compare one to one. The changes add
30 model cycles to one logic case and a measure to the start-up deck, and no transistor run.
The table is `python3 tools/benchtime.py build/signoff/ocafracmult --reference 22.4` on that
run's folder.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 6.0 | 6.0 | 16 |
| faults/ref_clock_port | constraints | 0.5 | 0.5 | 1 |
| faults/ring_latch_own_side | ring | 1.0 | 0.4 | 1 |
| faults/sampler_polarity | fallback_lock | 5.9 | 2.1 | 6 |
| spec | bands | 14.6 | 5.2 | 14 |
| spec | clk_mux | 5.2 | 1.9 | 5 |
| spec | constraints | 0.5 | 0.5 | 1 |
| spec | div8 | 1.7 | 0.6 | 2 |
| spec | fallback_lock | 5.0 | 1.7 | 5 |
| spec | flow | 11.2 | 11.2 | 30 |
| spec | holdover | 14.7 | 5.0 | 13 |
| spec | kick | 3.8 | 1.3 | 4 |
| spec | logic | 7.9 | 7.9 | 21 |
| spec | loop | 44.4 | 16.1 | 43 |
| spec | model | 23.9 | 10.9 | 29 |
| spec | mux | 47.0 | 22.8 | 61 |
| spec | power | 6.4 | 6.4 | 17 |
| spec | pulse | 1.6 | 0.5 | 1 |
| spec | pulse_route | 4.2 | 1.5 | 4 |
| spec | ring | 1.0 | 0.4 | 1 |
| spec | sampler | 1.1 | 0.4 | 1 |
| spec | sampler_mismatch | 3.6 | 1.3 | 3 |
| spec | spur | 12.2 | 4.6 | 12 |
| spec | startup | 2.0 | 0.8 | 2 |
| spec | tap_buf | 0.1 | 0.0 | 0 |
| all | | 225.7 | | |

Every bench's slowest run is under its `minutes` (the nearest is the mux chain at 22.8 of 30).
This revision was not run on the Xeon. The processor time, 228.2 against 110, stays on the
pending list.

## Clean clone of the revision that records the gate filter

A clean clone of commit b175f60 (the product of commit f27cb28 with the gate filter's attempt
recorded) ran `bash .ci/run` with an empty HOME alone on an 8-core AMD EPYC on 23 December
2026. It took 45 minutes 5 seconds of wall time and 276.2 processor-minutes (16,375 s user and
199 s system), the spec checks 2,372 s and the faults 312 s, and ended SIGNOFF OPEN with the
five rows of the pending list failed and the four faults caught. The reference run took 17.0
to 17.7 s of wall time (three runs just after, median 17.3 s), against 13.4 s after the clean
clone of commit f27cb28 on the same machine, which took 31 minutes 8 seconds and 191.9
processor-minutes. The circuits and benches are those of f27cb28, so the difference is the
machine's speed on the day. The table is `python3 tools/benchtime.py
build/signoff/ocafracmult --reference 17.3` on that run's folder.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 5.1 | 5.1 | 18 |
| faults/ref_clock_port | constraints | 0.6 | 0.6 | 2 |
| faults/ring_latch_own_side | ring | 1.2 | 0.4 | 1 |
| faults/sampler_polarity | fallback_lock | 6.0 | 2.1 | 7 |
| spec | bands | 19.2 | 6.6 | 23 |
| spec | clk_mux | 6.1 | 2.1 | 7 |
| spec | constraints | 0.5 | 0.5 | 2 |
| spec | div8 | 2.1 | 0.8 | 3 |
| spec | fallback_lock | 6.0 | 2.1 | 7 |
| spec | flow | 12.3 | 12.3 | 43 |
| spec | holdover | 16.9 | 5.8 | 20 |
| spec | kick | 4.3 | 1.6 | 5 |
| spec | logic | 8.1 | 8.1 | 28 |
| spec | loop | 60.3 | 21.4 | 74 |
| spec | model | 33.2 | 15.3 | 53 |
| spec | mux | 53.2 | 24.8 | 86 |
| spec | power | 6.7 | 6.7 | 23 |
| spec | pulse | 1.7 | 0.6 | 2 |
| spec | pulse_route | 4.1 | 1.5 | 5 |
| spec | ring | 1.2 | 0.4 | 1 |
| spec | sampler | 1.0 | 0.4 | 1 |
| spec | sampler_mismatch | 3.7 | 1.2 | 4 |
| spec | spur | 17.8 | 6.5 | 23 |
| spec | startup | 2.1 | 0.8 | 3 |
| spec | tap_buf | 0.1 | 0.0 | 0 |
| all | | 273.5 | | |

Every bench's slowest run is under its `minutes` (the nearest is the mux chain at 24.8 of 30).
The processor time, 276.2 against 110, stays on the pending list.

## Clean clone with the gate filter and the mended benches

A clean clone of commit df8618b (the DAC's gate filter, the feed bench, the fallback lock
bench's second phase run and the aimed run that fills the gap past the coarse peak) ran
`bash .ci/run` with an empty HOME alone on an 8-core AMD EPYC on 23 December 2026. It took 38
minutes 40 seconds of wall time and 244.5 processor-minutes (14,499 s user and 174 s system),
the spec checks 2,018 s and the faults 285 s, and ended SIGNOFF FAIL on the logic bench's
quarter-failure case (Design failures, section Quarter-failure case that read one crossing of
A), which stopped the logic bench at tt after its eighth case and so left it short of its full
time. The reference run was not repeated that afternoon, so the table's last column is taken
against the morning's 17.3 s. The table is `python3 tools/benchtime.py build/signoff/ocafracmult
--reference 17.3` on that run's folder.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 3.8 | 3.8 | 13 |
| faults/ref_clock_port | constraints | 0.4 | 0.4 | 1 |
| faults/ring_latch_own_side | ring | 0.8 | 0.3 | 1 |
| faults/sampler_polarity | fallback_lock | 7.2 | 2.5 | 9 |
| spec | bands | 15.4 | 5.2 | 18 |
| spec | clk_mux | 3.3 | 1.1 | 4 |
| spec | constraints | 0.3 | 0.3 | 1 |
| spec | div8 | 1.2 | 0.4 | 1 |
| spec | fallback_lock | 7.0 | 2.4 | 8 |
| spec | feed | 0.0 | 0.0 | 0 |
| spec | flow | 9.5 | 9.5 | 33 |
| spec | holdover | 19.7 | 6.8 | 24 |
| spec | kick | 2.7 | 1.0 | 3 |
| spec | logic | 6.4 | 6.4 | 22 |
| spec | loop | 60.6 | 20.9 | 72 |
| spec | model | 26.7 | 12.9 | 45 |
| spec | mux | 46.5 | 20.4 | 71 |
| spec | power | 6.1 | 6.1 | 21 |
| spec | pulse | 1.6 | 0.5 | 2 |
| spec | pulse_route | 3.9 | 1.5 | 5 |
| spec | ring | 0.8 | 0.3 | 1 |
| spec | sampler | 0.7 | 0.2 | 1 |
| spec | sampler_mismatch | 3.0 | 1.0 | 4 |
| spec | spur | 23.2 | 8.6 | 30 |
| spec | startup | 1.2 | 0.4 | 2 |
| spec | tap_buf | 0.0 | 0.0 | 0 |
| all | | 252.2 | | |

Every bench's slowest run is under its `minutes`. The feed bench takes under 4 s a corner. The
processor time stays on the pending list.

## Clean clone with the supply-insensitive bias

A clean clone of commit 67c66f7 ran `bash .ci/run` with an empty HOME and a read-only copy of the
shared documents beside it, alone on an 8-core AMD EPYC, on 24 December 2026. It took 69 minutes
45 seconds of wall time and 429.3 processor-minutes (25,424 s user and 332 s system). The ring
bench at tt, the reference run, took 24.5 and 31.7 s on that machine the same night, and 22.9
and 24.8 s for the circuits of commit 0e4ac4f, against 13.2 s when the idle EPYC above was
recorded, so most of the rise is the machine's. The spec checks took 3,474 s and the faults
688 s, and the run ended SIGNOFF FAIL. Bands, loop, spur and holdover at tt, the dac bench and
the mux bench at ff ran past their time-outs, because the configuration gave them no patience
and their minutes alone (10 to 30) were shorter than the runs on that machine. The configuration
now sets patience = 3, and bands, holdover and spur have 15 minutes. The logic bench missed one
check (signoff/pending), so the quarter-step fault could not be counted as caught. The table is
`python3 tools/benchtime.py build/signoff/ocafracmult --reference 24.5` on that run's folder. A
run cut by its time-out is left out of its bench's slowest run.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 11.4 | 11.4 | 28 |
| faults/ref_clock_port | constraints | 0.8 | 0.8 | 2 |
| faults/ring_latch_own_side | ring | 1.7 | 0.6 | 2 |
| faults/sampler_polarity | fallback_lock | 14.2 | 4.8 | 12 |
| spec | bands | 28.9 | 9.9 | 24 |
| spec | clk_mux | 8.9 | 3.0 | 7 |
| spec | constraints | 0.7 | 0.7 | 2 |
| spec | dac | 22.1 | 11.9 | 29 |
| spec | div8 | 2.8 | 1.0 | 2 |
| spec | fallback_lock | 14.9 | 5.1 | 13 |
| spec | feed | 0.2 | 0.1 | 0 |
| spec | flow | 22.8 | 22.8 | 56 |
| spec | holdover | 29.0 | 10.0 | 24 |
| spec | kick | 6.3 | 2.3 | 6 |
| spec | logic | 15.8 | 15.8 | 39 |
| spec | loop | 63.2 | 21.4 | 52 |
| spec | model | 51.9 | 24.7 | 61 |
| spec | mux | 52.6 | 27.2 | 67 |
| spec | power | 13.2 | 13.2 | 32 |
| spec | pulse | 3.7 | 1.5 | 4 |
| spec | pulse_route | 7.7 | 2.6 | 6 |
| spec | ring | 1.5 | 0.6 | 2 |
| spec | sampler | 1.7 | 0.6 | 1 |
| spec | sampler_mismatch | 6.3 | 2.2 | 5 |
| spec | spur | 24.5 | 8.4 | 21 |
| spec | startup | 2.9 | 1.0 | 2 |
| spec | tap_buf | 0.1 | 0.0 | 0 |
| all | | 409.8 | | |

## Clean clone with patience

A clean clone of commit 1259d2b (the circuits of commit 67c66f7, the configuration's patience of
3 and its longer minutes, and the dac bench's nodesets written through one function) ran
`bash .ci/run` with an empty HOME, alone on an 8-core AMD EPYC, on 24 December 2026. It took 43
minutes 53 seconds of wall time and 300.7 processor-minutes (17,732 s user and 310 s system).
The ring bench at tt, the reference run, took 19.7 s on that machine just after it (median of
three runs, 17.3 to 20.9 s, with `farm-bench`). The spec checks took 2,169 s and the faults
442 s, no bench reached its time-out, and the run ended SIGNOFF OPEN, with every failed row on
the pending list. The table is
`python3 tools/benchtime.py build/signoff/ocafracmult --reference 19.7` on that run's folder.

| Part | Bench | Minutes | Slowest run, minutes | Slowest run, reference runs |
|---|---|---|---|---|
| faults/quarter_step | logic | 7.3 | 7.3 | 22 |
| faults/ref_clock_port | constraints | 0.5 | 0.5 | 1 |
| faults/ring_latch_own_side | ring | 1.0 | 0.3 | 1 |
| faults/sampler_polarity | fallback_lock | 8.1 | 2.7 | 8 |
| spec | bands | 20.5 | 7.8 | 24 |
| spec | clk_mux | 3.5 | 1.2 | 4 |
| spec | constraints | 0.3 | 0.3 | 1 |
| spec | dac | 14.2 | 7.6 | 23 |
| spec | div8 | 1.9 | 0.7 | 2 |
| spec | fallback_lock | 7.8 | 2.7 | 8 |
| spec | feed | 0.1 | 0.0 | 0 |
| spec | flow | 11.6 | 11.6 | 35 |
| spec | holdover | 17.4 | 5.9 | 18 |
| spec | kick | 3.2 | 1.2 | 4 |
| spec | logic | 9.3 | 9.3 | 28 |
| spec | loop | 63.9 | 22.3 | 68 |
| spec | model | 31.5 | 15.5 | 47 |
| spec | mux | 48.4 | 20.4 | 62 |
| spec | power | 7.1 | 7.1 | 21 |
| spec | pulse | 1.8 | 0.7 | 2 |
| spec | pulse_route | 3.8 | 1.3 | 4 |
| spec | ring | 0.9 | 0.3 | 1 |
| spec | sampler | 1.2 | 0.5 | 1 |
| spec | sampler_mismatch | 4.5 | 1.6 | 5 |
| spec | spur | 23.4 | 8.5 | 26 |
| spec | startup | 1.5 | 0.6 | 2 |
| spec | tap_buf | 0.1 | 0.0 | 0 |
| all | | 294.8 | | |

## Where the long transistor runs spend their time

These figures come from ngspice's run statistics of the loop bench's pilot deck and the mux
chain at tt, and from runs of copies of those decks, on the Xeon while the time-outs were set.
They were not repeated on the EPYC.

- The loop bench's three-cycle pilot run took 2,987 time points over 8.5 ns, a mean step of
  2.85 ps against its 3 ps ceiling, with 47 rejected points. The mux chain took 40,889 points,
  also at the ceiling. The time step is held by the ceiling, not by the truncation error, so a
  run's cost follows its simulated time.
- Each point took about four Newton iterations, the same with the XSPICE devices taken out.
  Loading the matrix (device evaluation) took 87 % of the time, factoring 5 % and solving 2 %.
- Every XSPICE bridge in the decks already has rise and fall delays of a few picoseconds, so no
  bridge adds a breakpoint at the 1 ns default.
- An absolute current tolerance a hundred times larger saved 5 % of the iterations. It was not
  taken, because it loosens the solution rather than the run's settings.
- Verilator in place of Icarus behind d_cosim gave no gain on a transistor run (100.7 s against
  96.1 s). On a model settling run it gave the same figures in 24 s against 30 s, but each run
  compiles its own model for about 15 s, so it was not taken.
- With eight runs sharing the machine, one run took about 1.5 times the processor time that it
  took alone (33.6 s against 22.8 s for the same deck), so processor time grows with the load.
- The mux bench's three start-phase free runs, the spur bench's three independent transistor
  runs and the model bench's four free runs now run side by side. That shortens each bench's
  wall time; it does not lower its processor time. Every figure printed the same in a run of
  each at ss (but for model_s_per_ref_cycle, the model bench's own run time).

No change of settings was found that lowers the processor time and keeps every figure, so the
processor-time target is not met and stands on the pending list (ci-processor-time).

## What each bench runs

The whole transistor loop cannot fit CI: two runs of 78 reference cycles at typical took 2,030 s and 2,090 s (26 to
27 s a cycle with seven to eight other runs on the machine). The loop bench therefore runs the
specification's two-run form at every corner, and the whole loop is the make target
`make loop-corners`.

| Bench | Content | Measured per corner | Run |
|---|---|---|---|
| loop | 2 free runs, quarter phase response (5 coarse and 5 aimed pulses in two runs), two model settling runs (332 cycles, one at each end of the decision bracket, each series fitted to the model's rate form), alignment run (1 cycle), transistor run started in lock (25 cycles) | 10.2 minutes a corner on average in the clean clone below (30.5 minutes for the three); 745 to 924 s each in `signoff sim` with about seven other runs on the machine | clean clone of this revision, and signoff sim loop, each corner |
| model | 4 free runs, 6 seeded samplers, fallback phase response (5 coarse and 5 aimed pulses, first pulse 2.45 ns after the start, sampler polarity and pair swing read from the same runs), Verilator build of the whole logic, 2 cold starts of 3,700 cycles through the sequencer's own search at window shift 2 at a 30 ps ceiling, drift and step runs at 30 ps | 7.5 to 8.0 minutes of wall time and 448 to 482 processor-seconds, of which 427 to 464 s of ngspice and about 90 s the cold starts, with the three corners side by side | signoff sim model, each corner, commit bba9320 |
| logic | reset test in Icarus, the model bench's characterisation at typical, free runs of bands 0 and 63 at their fine ends, 3 supply runs of the ring, then 15 cases of the whole logic, compiled with Verilator, around the model | 9.3 minutes of wall time and 14.3 processor-minutes, of which 6.5 minutes of wall time the table (4.9 the characterisation) and 455 processor-seconds the cases at three at a time | signoff sim logic, commit bba9320 |
| holdover | 4 ring runs at the 29/4 preset (two fine codes, both supplies), quarter phase response (5 coarse and 3 aimed pulses in two runs, first pulse 2.45 ns after the start), Verilator build of the whole logic, 4 model runs of 4,503 cycles at a 250 ps ceiling (both steps at both ends of the decision bracket) | 3.0 minutes a corner on average in the clean clone below (8.9 minutes for the three) | clean clone of this revision |
| bands | 64 bands at both fine ends in period-sized groups, supply runs, band search in Icarus | 5.3 to 6.2 minutes | signoff sim bands, all corners |
| clk_mux | mux and output buffer through a ring, stop, reference and ring sequence, selector kit cells from the kit's extracted netlists (2,674 equations), KLU | 244 to 288 s | signoff sim clk_mux, all corners |
| spur | pulse path for the nominal circuit and 30 seeds (0.65 ns each, KLU), ring settling (two runs of 2.5 ns), nominal ring and 30 seeds over 4.6 cycles at a 6 ps ceiling, quarter response (5 aimed pulses in one run), two model runs of 330 cycles at a 10 ps ceiling | 278 s of ngspice and 4.5 processor-minutes at tt on an idle machine; 351 s and 5.0 processor-minutes at ss, 400 s and 5.6 at ff, with about ten other runs on the machine | signoff sim spur, each corner, this revision |
| kick | two rings with their pair loads from one .ic, one strobed six times, 8 ns | 94 to 151 s with the preamplifier sampler, about 150 s with the two-fin sampler while eight other runs shared the machine | signoff sim kick, each corner, this revision |
| pulse, sampler, sampler_mismatch, tap_buf, div8, startup, ring | block decks, divider and pulse with KLU | 0.5 to 1.7 minutes each | signoff sim |
| mux | code check at the 29/4 and 28/4 presets, three free runs for the start phase, then one chained transient of the whole analog top with the whole logic through d_cosim (47 reference cycles: release, supply step, short gap, stop, fallback release, loss, return) | 9.2 to 10.1 minutes of one thread a corner (454 to 508 s the chain, 9.7 to 10.8 s a reference cycle), before the 28/4 codes came from a preset table and saved about 90 s of it | signoff sim mux, each corner |
| power | free run at the 40/4 preset, alignment run, the split top locked at 10 for 18 reference cycles | 342 s of ngspice at tt with the code search that the preset table now replaces (91 s of it) | signoff sim power, tt |
| flow | the kit's stock OpenROAD flow on the logic up to routing, then timing at the slow and fast corners and power at typical, one thread then (two threads since commit 894ce8f) | 10.8 minutes of wall time and 10.8 processor-minutes (7.0 minutes of wall time and 11 processor-minutes on two threads); detailed routing takes about 80 % | bash flow/run.sh |
| model, noise part | two kicked ring transients (124 to 136 s each) and two sets of 16 .noise operating points (31 to 33 s each), at tt alone, on two threads | 365 s of ngspice, 184 s of wall time | signoff sim model, tt |
| fallback_lock | phase-response run of A alone with 5 coarse pulses (first pulse 2.45 ns after the start), one free run, 242 model cycles with the tracking RTL at a 30 ps ceiling | 151 to 166 s of ngspice and 173 to 185 s of wall time, two corners side by side with other runs on the machine (164 to 191 s and 182 to 207 s with the sampler fault) | signoff sim fallback_lock, each corner, with and without the fault |

The four planted faults rerun their rows: the ring-cell fault reruns the ring deck at every
corner (25 s each), the sampler fault the fallback lock bench at every corner (it reran the
whole model bench at every corner until commit 0322d6a), the wrong-port clock fault the
constraint check (it reran the whole flow until commit fc1131c), and the quarter-step fault the
logic bench, which measures its table first and then starts no case after its first failed
check. Under that fault the logic bench took 7.1 processor-minutes, and the model bench at
typical under the sampler fault took 7.5. The clean-clone totals in the rest of this section
and in the last section were all measured before the sampler and clock faults were re-aimed.

The benches' processor time moves by about a third with the machine's load. The last two clean
clones of the revision before the holdover and spur benches ran the same benches with the same
figures: `bash .ci/run` took 41 minutes 25 seconds of wall time and 187 processor-minutes in
one, and 30 minutes 54 seconds and 144 processor-minutes in the other (user and system time of
the whole script, about a minute of it the logic testbenches and the pytest tests). The holdover
and spur benches add about 15 core-minutes each over the three corners and the kick bench about
6. The clean clone of the revision with all three took 49 minutes 26 seconds of wall time on 8
cores and 228 processor-minutes (223.6 user and 4.3 system) for the whole `bash .ci/run` with an
empty HOME, while helper runs loaded the machine. The spec checks took 1,673 s of wall time and
the three faults another 1,170 s after them, most of it the model bench rerun under the sampler
fault.

A clean clone of this revision (commit 114fc88, with the loop and holdover judged at both ends
of the decision bracket, the logic bench's own table and the model's searching cold starts) ran
`bash .ci/run` with an empty HOME and a read-only copy of the shared documents beside it, on an
otherwise idle 8-core machine, in 25 minutes 15 seconds of wall time and 121.3 processor-minutes
(118.6 user and 2.7 system) for the whole script, on 21 December 2026. The spec checks took
906 s of wall time and the faults 529 s, and the last line was SIGNOFF OPEN. The time of every
bench run, from its command file to its log in that run's folder (`python3 tools/benchtime.py
build/signoff/ocafracmult`), added up by bench over the corners, is below. Every run takes one
ngspice thread at a time, except the logic bench's cases, three at a time, so its processor
time is up to three times its minutes here (the bench prints it as processor_s).

| Part | Bench | Minutes |
|---|---|---|
| spec | loop | 30.5 |
| spec | model | 16.9 |
| spec | bands | 11.2 |
| spec | holdover | 8.9 |
| spec | spur | 8.8 |
| spec | logic | 6.4 |
| spec | clk_mux | 5.1 |
| spec | kick | 2.9 |
| spec | sampler_mismatch | 2.8 |
| spec | pulse, div8, startup, ring, sampler, tap_buf | 5.1 |
| faults | sampler_polarity (model at every corner) | 13.3 |
| faults | quarter_step (logic) | 4.1 |
| faults | ring_latch_own_side (ring) | 0.6 |
| all | | 116.4 |

That leaves about a third of the 180 core-minutes on an idle machine. The revision before it
(commit 582ada8, with the buffered sampler latch) ran `bash
.ci/run` with an empty HOME on an otherwise idle 8-core machine in 33 minutes 10 seconds of wall
time and 159.6 processor-minutes (156.2 user and 3.4 system) for the whole script, on
21 December 2026. The spec checks took 1,065 s of wall time and the faults 860 s. That is within
the 180 core-minutes by about 11 %, and on a 2-core machine the benches alone need at least 80
minutes of CI's 120. The same benches on a loaded machine took 228 processor-minutes above, so
the margin holds only on an idle machine, and any bench added to CI must be budgeted against it.

At the fast corner the top decks carry a 0.03 fF shunt on every node and run at the 3 ps
ceiling with no retry. Side by side with the typical corner, the transistor run started in lock
took 929 s at ff against 894 s at tt, where the clean clone's run before this revision took
1,134 s and 575 s. The alignment run now covers one cycle (47 to 63 s against 92 and 181 s).

The model costs 0.10 to 0.17 s of one thread a reference cycle at its 3 ps ceiling, about 150
times less than the whole transistor loop, and 0.013 s with the whole logic through Verilator at
the 30 ps of the cold starts.
The logic bench's runs take a 100 ps ceiling and Verilator, about 0.02 s a reference cycle.
Almost all of each model bench goes into its transistor characterisation. The phase-response
runs (about 30 s of one thread a pulse) and the transistor run started in lock are the largest
items.


## Mux bench, long form

`make mux-long` runs the mux bench's long form: three chains a corner side by side, 104
reference cycles each, with 10 cycles after each release and the return, 15 after the short gap
and 20 after the supply step, and the returns at 0, 1/3 and 2/3 of the output period. It ran
once on the first cut of the bias (11 µA branches), before the bias was doubled:

| Corner | Narrowest pulse | Events seen | Wall time | Processor time |
|---|---|---|---|---|
| tt_0p70v_25c | 47.558 % | 21 of 21 | 1,154 s | 3,261 s |
| ss_0p665v_125c | 47.081 % | 21 of 21 | 1,183 s | 3,147 s |
| ff_0p735v_m40c | not printed | | | |

At ff the chain with the return at phase 0 collapsed its time step at 178.8 ns at the 3 ps
ceiling, and its retry at 1.5 ps would have taken about 37 minutes more, so the run was stopped
and the bench printed no figure there. The two other chains at ff finished in about 1,100 s
each. Judged from their stored waveforms with the bench's own measurement outside a bench run,
they gave 14 of 14 events and a narrowest pulse of 46.02 % (at the end of the loss in the 1/3
chain). The long form has not been run on the doubled bias.

## Clean clone with the mux, power and flow benches

A clean clone of commit 6d4c2a4 (the mux, power and flow benches, the noise budget and the
doubled bias branch) ran `bash .ci/run` with an empty HOME and a read-only copy of the shared
documents beside it, on an otherwise idle 8-core machine, in 37 minutes 11 seconds of wall time
and 165.7 processor-minutes (161.5 user and 4.2 system) for the whole script, on 22 December
2026. The last line was SIGNOFF OPEN. The time of every bench run (`python3 tools/benchtime.py
build/signoff/ocafracmult`), added up by bench over the corners, is below. Every run takes one
thread, except the noise part of the model bench at tt (two ngspice runs at a time for about
3.4 minutes, under the clean run and again under the sampler fault) and the logic bench's
cases (three at a time), so their processor time is above their minutes here.

| Part | Bench | Minutes |
|---|---|---|
| spec | mux | 26.0 |
| spec | loop | 24.2 |
| spec | model | 17.1 |
| spec | flow | 11.3 |
| spec | bands | 8.0 |
| spec | spur | 7.7 |
| spec | holdover | 6.7 |
| spec | logic | 5.7 |
| spec | power | 4.0 |
| spec | kick | 2.7 |
| spec | clk_mux | 2.4 |
| spec | sampler_mismatch | 2.4 |
| spec | pulse, div8, startup, ring, sampler, tap_buf | 4.5 |
| faults | sampler_polarity (model at every corner) | 16.1 |
| faults | ref_clock_port (flow) | 16.0 |
| faults | quarter_step (logic) | 3.7 |
| faults | ring_latch_own_side (ring) | 0.6 |
| all | | 159.1 |

The whole script's 165.7 processor-minutes include the noise part's second thread and the
logic cases, and the tests. That is within the 180 core-minutes by about 8 %, so a 2-core
machine needs about 85 minutes of CI's 120 for the benches. The flow runs on one thread, where
it took 10.8 minutes on an idle machine and 11.3 and 16.0 minutes here. The spec checks took
1,184 s of wall time and the faults 962 s after them.

A clean clone of commit 8d67f43 (the same benches, with the mux bench's register map and the
noise budget's ring transient shared with existing code) ran `bash .ci/run` the same way in
35 minutes 53 seconds of wall time and 161.3 processor-minutes (157.2 user and 4.0 system), on
22 December 2026. Its bench runs added up to 155.1 minutes, the spec checks took 1,129 s and
the faults 943 s, every row printed the same value as in the run of 6d4c2a4, and the last line
was SIGNOFF OPEN.
