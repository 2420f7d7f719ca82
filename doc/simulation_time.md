# Simulation time

Every ngspice run uses one thread. The whole transistor loop (the analog top with every block
as transistors, the kit cells from their schematic netlist, and the tracking RTL through
d_cosim in Icarus) has 2,015 circuit equations and about 700 BSIM-CMG devices. Device
evaluation takes about 85 % of the run time, so the cost follows the number of time points and
Newton iterations, not the matrix size.

## Pilot timing

The pilot runs the whole loop for one and for three reference cycles at each corner, at band
32 and fine code 512, and takes the difference, so that the start-up and the netlist load drop
out. You run it as `python3 model/bench.py pilot` with the `SIGNOFF_*` variables of a loop run
folder (header, netlist, folder, corner and vdd). It ran before the long loop runs, with four to five
other ngspice runs sharing the 8-core machine, so the figures carry about ±20 % of load noise.

| Corner | Time-step ceiling | One-cycle run | Cost per reference cycle |
|---|---|---|---|
| tt_0p70v_25c | 4 ps | 27.0 s | 18.7 s |
| ss_0p665v_125c | 4 ps | 26.8 s | 14.9 s |
| ff_0p735v_m40c | 4 ps | failed: time step collapsed at 3.06 ns | |
| ff_0p735v_m40c | 3 ps | 36.5 s | 15.7 s |
| ff_0p735v_m40c | 2 ps | 43.0 s | 28.9 s |

The fast corner therefore runs with a 3 ps ceiling and the others with 4 ps (80 or more time
points a ring cycle at 2.9 GHz). ngspice lowers the truncation tolerance to 1 when XSPICE
devices are present, and that holds in every loop run.

Two earlier costs set this arrangement. With the kit cells taken from the kit's extracted
netlist the top had 7,697 equations and its operating point failed, and even a 1 ns run took
23 s. The first whole-loop run (84 reference cycles at a 4 ps ceiling, typical corner) took
27 minutes for the loop alone, so together with its code search it overran the 30-minute bench
limit.

## Budget of the benches

| Bench | Content | Estimate per corner |
|---|---|---|
| loop | code search (about 8 free runs of 2.7 to 4.5 ns), alignment run of 3 cycles, whole loop of 60 cycles | tt 23 min, ss 19 min, ff 20 min |
| bands | ring with its pair loads only, two band sweeps of 64 steps and four end runs | about 10 min |
| pulse | pulse_gen and phase_sel over eight reference edges | 1.5 min |
| sampler | six samplers, delay and 30 seeded offset searches | 2 to 2.5 min |
| clk_mux | mux and output buffer through a ring, stop, reference and ring sequence | 6 min |
| div8, tap_buf, startup | short runs of one block | under 1.5 min each |

The whole loop at 60 cycles takes about 19 minutes at typical and 15 to 16 minutes at the
other corners on these figures, so it settles within the 20-minute limit of one run at every
corner, with little margin at typical. The loop bench is allowed 45 minutes in the
configuration because its code search and alignment run come on top. The two-run form stays
ready for a corner where a later change makes the loop longer than 20 minutes.

The corners and benches run in parallel under `signoff run`, so on 8 cores the whole sign-off
takes about as long as the slowest loop corner.
