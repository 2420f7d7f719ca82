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

| Bench | Content | Estimate per corner |
|---|---|---|
| loop | code search (about 8 free runs of 2.7 to 4.5 ns), alignment run of 3 cycles, whole loop of 56 cycles | pilot estimate 25 to 30 min, measured 30 to 46 min (below) |
| bands | ring with its pair loads only, two band sweeps of 64 steps and four end runs | 15 min alone, over 30 min with the loops beside it |
| pulse | pulse_gen and phase_sel over eight reference edges | 1.5 min |
| sampler | six samplers, delay and 30 seeded offset searches | 2 to 2.5 min |
| clk_mux | mux and output buffer through a ring, stop, reference and ring sequence | 6 min |
| div8, tap_buf, startup | short runs of one block | under 1.5 min each |

## Measured loop runs

The runs that followed the pilot put the whole loop over the 20-minute limit of one run. With a
3 ps ceiling and 56 reference cycles the loop run alone took 22 minutes at typical with three
other runs on the machine (1,338 s), and 36 minutes at typical and 34 minutes at the slow corner
with ten runs sharing the eight cores (2,170 s and 2,042 s). At the fast corner the alignment run
collapsed its time step at 3 ps and ran again at 1.5 ps, which roughly doubles the cost there.
The code search and the alignment run add 8 to 10 minutes a corner.

The whole transistor loop therefore cannot settle within 20 minutes at any corner on this
machine, and the fast corner is the longest. The specification's two-run form applies at every
corner in the next step of the work: the settling run in the model fitted at that corner, and
ten reference cycles on transistors started in lock through .ic. Until then the loop bench keeps
the whole-loop run, with 90 minutes allowed, so that CI stays under its 120-minute limit on 8
cores.

The corners and benches run in parallel under `signoff run`, so on 8 cores the whole sign-off
takes about as long as the slowest loop corner.
