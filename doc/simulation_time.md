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

## Budget of the benches

The sign-off must end within 60 minutes on 8 cores, and its benches must add up to at most 180
core-minutes, so that a 2-core machine still ends inside CI's 120 minutes. The whole transistor
loop cannot fit that: two runs of 78 reference cycles at typical took 2,030 s and 2,090 s (26 to
27 s a cycle with seven to eight other runs on the machine). The loop bench therefore runs the
specification's two-run form at every corner, and the whole loop is the make target
`make loop-corners`.

| Bench | Content | Measured per corner | Run |
|---|---|---|---|
| loop | 2 free runs, quarter phase response (12 pulses), model settling run (172 cycles), alignment run (3 cycles), transistor run started in lock (20 cycles) | 1,107 s at typical with 16 pulses and 17 cycles | signoff sim loop, tt |
| model | 4 free runs, sampler in place, 6 seeded samplers, fallback phase response (12 pulses), 2 or 3 cold starts of 450 cycles, drift run of 450 cycles, step run | 570 s of characterisation at typical with 14 pulses, about 15 minutes in all | signoff sim model, tt |
| bands | 64 bands at both fine ends in period-sized groups, supply runs, band search in Icarus | 5.3 to 6.2 minutes | signoff sim bands, all corners |
| pulse, sampler, sampler_mismatch, tap_buf, div8, startup, ring | block decks | 0.5 to 3 minutes each | signoff sim |
| clk_mux | mux and output buffer through a ring, stop, reference and ring sequence | about 6 minutes | signoff sim clk_mux |
| logic | reset test in Icarus | under a minute, one corner | signoff sim logic |

The two planted faults rerun their rows at every corner: the ring-cell fault reruns the ring
deck (25 s) and the sampler fault reruns the whole model bench. By these figures the benches add
up to about 190 to 200 core-minutes, over the 180 allowed.

A clean clone's `bash .ci/run` with an empty HOME took 50 minutes 56 seconds of wall time on 8
cores and 211 minutes of user time, so the benches exceed the 180 core-minutes and a 2-core
machine would need about 105 minutes, close to CI's 120. The spec group ran for 2,007 s and the
faults for 962 s. At the fast corner the loop bench took 1,926 s and the model bench's phase
response ran at a 1.5 ps step after a collapse at 3 ps, which makes the fast corner the longest
item of both benches. This miss stands on the pending list.

The model costs 0.10 to 0.17 s of one thread a reference cycle, about 150 times less than the
whole transistor loop, and almost all of each model bench goes into its transistor
characterisation. The phase-response runs (about 30 s of one thread a pulse) and the transistor
run started in lock are the largest items.

