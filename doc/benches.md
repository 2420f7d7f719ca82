# Benches

Each bench is a plain ngspice deck or a command (benches/bench.py) that reads the corner from
signoff, simulates what it needs at that corner and prints its figures. This guide gives what
the longer command benches run and how their figures are read. The results at every corner are
in the datasheet. The tables of the loop, holdover and spur sections come from runs made on the
first cut of the bias, before its branch current was doubled, and show how each bench reads its
figures, while the datasheet has the clean clone's figures on the product's circuits.

## Loop bench and its two runs

The whole transistor loop costs 26 s of one thread a reference cycle on a loaded machine, so a
settled run with a 40-cycle window takes over 30 minutes a corner. The loop bench therefore
runs the specification's two-run form at every corner, on the product's routing of one pair a
pulse in quarter lock.

The bench first measures, on transistors at the preset codes, the fine slope and two phase
responses side by side: A alone at 29/4, which every pulse meets once the routing holds (B alone
is the same response a quarter cycle later), and A and B fired together, which the capture
pulses meet. Each takes five coarse pulses spread over a crossing spacing, then five aimed
pulses that split the coarse decision bracket. A alone meets a crossing only every half cycle,
so its aimed pulses can land 10 to 20 ps off, and while its bracket is still wider than 3 ps a
further run places five more pulses inside it, at most twice. The decision instant is known only to within the
final bracket, which is widened to the pulses' landing accuracy of 3 ps where it comes out
narrower, so β, the pull and the decision margin are read at both of its ends, and each row is
judged at the end where it is worse. The lock range is the height of the response and is the
same at both ends. The rows beta_quarter, injection_pull, decision_margin and
lock_range_quarter take A alone. The same figures of A and B together are printed with the
suffix _both, because they describe the routing that CONTROL bit 4 selects.

The first run is the model at each end of A alone's bracket, with the tracking RTL routing its
pulses as the product does. Each series is fitted so that the model's own rate form (the shift
spread over the pulse) reproduces the measured shifts, then matched in value and slope at that
end's decision instant. The model's samplers strobe where its ring, which has taken part of the
pulse's shift by then, flips at the measured decision instant. Each model run starts at the code
that the pull at its decision instant brings to 29/4, 150 degrees past A rising, settles for 320
reference cycles, and gives the frequency error, the wander and the sidebands at every output
edge over the last 40, and the count of pulses that still fired both pairs, then takes a 20 ps
reference step.

The second run is the transistor loop with the tracking RTL, whose pair enables drive the
selector through the top's kit inverters. It starts at the code where the early end's model run
settled, with A rising at the early end's decision instant. Both pairs fire until the prediction
holds (four pulses), and at that code they push the crossing towards the late edge of their own
lock region, so the run settles for 21 cycles. The bench fails unless its last two four-cycle
patterns before the step agree within 0.5 ps plus one tracking step's dither. It prints the
decisions and the pair that each pulse reached over those two patterns, and the sidebands of
clk_out from its rising edges over them (lock_spur_dbc and one figure for each 100 MHz offset up
to half the output frequency, the schematic's counterpart of the spur bench's model figure),
with the shortest and longest output period. The run then takes the same 20 ps step, which
gives the output count over whole four-cycle patterns against N of the ratio, the correction's
sign, and, against the model at each end, the agreement row (the worse end's). Every figure that
the bench prints names the run that made it. `LOOP_ROUTING=both` runs the whole bench with both
pairs on every pulse (`make routing-both`, at every corner, outside CI). `make loop-corners`
runs the whole transistor loop at every corner instead, and doc/loop_corners.md records its
results.

## Logic bench

The logic bench closes the whole control logic's loops around the model at the typical corner.
It first measures the model's table on transistors in the same run: the model bench's
characterisation at 3.2 GHz, band 0 at fine code 1023 and band 63 at fine code 0 for the band
line, and the ring at the supply scaled by 1.01 and 0.99 for the supply gain. The logic is then
compiled once with Verilator into a d_cosim library, and each case is one ngspice run of the
model with its own register writes and checks. Every case that releases the output also checks that
it was released in lock, with the right injection mode and no failure flag, that the ring lies
within 20 ppm of its ratio over the last 40 reference cycles, and that no output pulse is under
40 % of its period.

| Case | What it shows |
|---|---|
| capture_0 to capture_3 | Injection started at each of the four crossings, quarter lock at 29/4 |
| cold_25, cold_29, cold_39 | Cold starts with shortened windows, fallback and quarter codes in different bands |
| slow_ring | Cold start to 24/4 on the product's own windows, with a ring scaled so that its band search meets 1.6 GHz |
| quarter_failure, quarter_failure_early | Sampler 2 reading pair 4 so that the quarter prediction never holds, return to 28/4 in fallback with no runt, then the reference removed: the held code steps back by the fallback ratio's own pull. The run from ring phase 0.05 must also show that pull apart from the quarter search's, which the run from 0.3 cannot at tt, because both searches end on one fine code there |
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

## Fallback lock bench

The fallback lock bench (`signoff sim signoff/ocafracmult.toml fallback_lock --corner CORNER`)
locks the model at 8 in fallback after a much shorter characterisation than the model bench's,
and the row model_lock_preset is judged on it. The planted sampler fault (the pair-0 sampler
with its inputs swapped) is aimed at that row, so the fault reruns this bench at every corner
instead of the whole model bench.

The bench makes two transistor runs of the whole top at the model bench's preset codes for
3.2 GHz. The first is one phase-response run of A alone with the five coarse pulses of the
phase-response measurement, the first pulse 2.45 ns after the start. Its fitted period gives the
free-running frequency at the preset code, and its pulses and strobes give the samplers'
polarity, the pair swing and common mode, the strobe timing, the decision instant and the
shifts from which the model's series are fitted and matched, all read as in the model bench.
The second is a free run at a fine code 64 above the preset, which gives the fine slope against
the first. The band is held at the preset, so the model needs no band line.

The model then runs with the tracking RTL at 8 for 242 reference cycles at a 30 ps time-step
ceiling, with injection from the third cycle. It starts in lock, at the fine code whose
free-running frequency the pull of A alone at the decision instant brings to 8 × 400 MHz and
with A's crossing at the decision instant at the first gated pulse. Two measured facts make
that start necessary. The preset code at ff runs 1.5 % slow of 3.2 GHz on this revision, far
outside the lock range, and at ff the fit to five pulses leaves the model too small a lock
range to pull in from 36 degrees off a crossing (in a trial run it slipped throughout).
Acquisition through the sequencer's own search is shown by the model bench's cold starts.
freq_error_ppm is the magnitude of the error against 8 × 400 MHz over the last 40 reference
cycles, and wander_ps is the edge wander over the same cycles, compared four cycles apart.

With five pulses the decision bracket is 24 to 43 ps wide, so the decision instant, β and the
pull are coarser than the model bench's. That is enough for this row and for the sampler fault,
which the phase run reads as a reversed polarity on sampler 0, so that the model's tracking
corrects the wrong way and the ring slips.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Source |
|---|---|---|---|---|
| freq_error_ppm, the row model_lock_preset (at most 20 ppm) | 2.255 | 2.830 | 0.991 | model |
| wander_ps | 0.722 | 1.051 | 0.013 | model |
| freq_error_ppm and wander_ps with the sampler fault | 15,909, 167.4 | 11,672, 213.0 | 10,712, 205.9 | model |
| preset_offset_pct, the preset code against 3.2 GHz | -0.023 % | -0.043 % | -1.524 % | schematic |
| start_fine, with the preset code | 490 (472) | 399 (384) | 615 (483) | model |
| fine_lsb_ppm | 133.55 | 142.81 | 132.93 | schematic |
| decision_after_pulse_ps, with the bracket width | 14.87, 43.22 | 13.63, 42.26 | 8.73, 23.81 | schematic |
| fallback_beta | 0.179 | 0.140 | 0.065 | schematic |
| bench_s, ngspice time (phase run, free run, model) | 157 s (114, 35, 8) | 166 s (131, 28, 8) | 151 s (108, 35, 8) | |
| Wall time of `signoff sim` | 180 s | 185 s | 173 s | |
| bench_s and wall time with the sampler fault | 164 s, 182 s | 178 s, 194 s | 191 s, 207 s | |

Every figure comes from `signoff sim signoff/ocafracmult.toml fallback_lock --corner CORNER` of
this revision, two corners side by side while other simulations kept the machine's load near
12 on its 8 cores. The fault figures come from the same command on a copy with
tests/faults/sampler_polarity.patch applied. The phase run takes most of the bench's time. The
simulation time notes give the model bench 427 to 464 s of ngspice a corner on an earlier
revision, so this bench costs about a third of it, but the two were not run side by side.

## Holdover bench

The holdover bench shows how far the output drifts from 29/4 in the 10 µs after the reference
is lost, with a 1 % supply step at the same instant. It runs at one corner in two parts.

On transistors, at the loop bench's preset codes for 29/4, it runs the ring with its pair loads
at the preset fine code and 48 codes above it, and at the preset code with the supply scaled by
1.01 and by 0.99, all at one time step. These give the fine gain and the supply sensitivity for
each sign of the step. It then measures the quarter phase response on the whole top: five
coarse pulses, then three pulses that split the coarse decision bracket in four, with the first
pulse of each run 2.45 ns after the start. That response gives the model its free-running
frequency at the preset code, the series of A and B fired together (fitted to the model's rate
form and matched at the decision instant, as in the loop bench), and the decision bracket. The
model runs at both ends of the bracket, and the bench keeps the end with the larger error.

In the model, the whole logic (Verilator through d_cosim) takes the preset at 29/4 with
window_shift 3 and locks in quarter mode. From reference cycle 500 on, the reference, the pulse
and the strobe are gone for good, and the supply moves by +1 % in one run and by -1 % in the
other, over 1 ns from the instant the reference stops. Each run uses the supply sensitivity
measured for its own sign. refmon flags the loss about 25 ns after the last reference edge,
turns injection off and holds the tracked code less the pull recorded at the first lock. The
bench fails if the model is not in quarter lock (flags, and 20 ppm over the last 40 cycles)
before the loss, if the loss is not flagged, or if the output leaves the ring.

The error is the largest relative error of the output frequency against 29/4, read over 29
output periods (one reference period) that slide one edge at a time through the 10 µs from the
first missing reference edge, and the worse of the two runs. The window is shorter than
refmon's detection delay, so the cycles before the hold count in full. In those cycles the ring
still runs at the tracked code, which carries the pull, at the stepped supply. Once the code is
held, the error is the supply term plus what the held code still carries: the tracking residual
(the code's movement between the lock and the loss) and the pull residual (the preset code's own
offset from 29/4).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Source |
|---|---|---|---|---|---|
| Largest output frequency error in 10 µs, worse end (holdover.error_pct) | 1.132 % | 1.349 % | 2.184 % | at most 2 % | model |
| The same at the other end of the bracket | 1.063 % | 1.154 % | 2.007 % | | model |
| Worse end of the decision bracket | early, -0.84 ps | early, -2.84 ps | early, -6.79 ps | | schematic |
| Decision bracket width | 3.8 ps | 11.0 ps | 6.9 ps | | schematic |
| Largest error with the code held, worse step | -0.703 % | -1.063 % | -1.695 % | | model |
| Supply sensitivity at the preset codes, up and down | 0.635, 0.646 %/% | 0.919, 0.946 %/% | 1.571, 1.576 %/% | | schematic |
| Tracked code at the loss against 29/4, old supply | +0.493 % | +0.426 % | +0.603 % | | model |
| Pull residual | -0.057 % | -0.118 % | -0.121 % | | model fitted to the schematic |
| Injection pull at the early and late ends | -0.443, -0.355 % | -0.394, -0.220 % | -0.558, -0.382 % | | schematic |
| Pull recorded at lock | 40 LSB | 45 LSB | 54 LSB | | model |
| Processor time of the bench's tools (holdover.processor_s) | 265 s | 209 s | 260 s | | |

Every figure comes from `signoff sim signoff/ocafracmult.toml holdover --corner CORNER` of this
revision, run on 21 December 2026 with up to seven other ngspice runs on the 8 cores. The
largest error comes in every case from the +1 % step, in the 25 ns before the hold, where it is
the supply term plus the tracked code's offset, and the tracked code carries the pull at the
decision instant. At the early end of the bracket the pull is largest, so that end sets the
figure at every corner. At ff the row is missed at both ends (2.184 and 2.007 %) and stands on
the pending list. The previous revision's bench, with the plain fitted series read at the
bracket's middle, gave 0.969, 1.248 and 1.980 % on the same circuits. The fast corner's supply sensitivity is the term to cut
(doc/attempts/holdover.md), and the supply-insensitive feed is not built yet.

The model takes a 250 ps time-step ceiling. After the loss the ring phase has a constant rate
between the breakpoints of the supply ramp and of the code change, which trap integrates
exactly, so the ceiling reaches the figure only through refmon's div_clk samples and through the
lock before the loss. The typical decks of an earlier revision, run again at a 25 ps ceiling,
gave the same error in both runs to 0.00001 %, and in an earlier typical run the same check
moved the error by one fine LSB (0.013 %), because the tracking dither stood one code apart at
the loss (typical run of commit 7f3aba2).

## Pulse bench

The pulse bench (benches/pulse.sp) drives pulse_gen and phase_sel through kit inverters and
loads them with the six eight-fin switch gates and the sampler clock inputs. It measures the
pulse width at each trim code, the gate edges, the A to B skew, the strobe and the charge that
one pulse passes, and shows that no pulse leaves on the two rising reference edges after
inj_gate drops, once a falling edge has retimed it.

In quarter lock the logic moves the pulse between A and B on every reference cycle, and a
second deck (benches/pulse_route.sp, bench pulse_route) shows that no pulse is cut or doubled
at that rate. At trim 10 it enables both pairs for three reference edges, then A alone on odd
and B alone on even edges for sixteen more, with the enables driven through kit inverters. On
the first eight the enables move about 13 ps after ref falls at pulse_gen, sooner than a
register clocked on that edge can deliver them. On the last eight they move 0.3 ns before ref
rises, where the 500 ps of output delay in the constraints keeps the logic's change at least
0.5 ns before that edge. Each cycle, from one fall of ref to the next, the enabled gate must
carry exactly one pulse that reaches 90 % of vdd and whose width is within 1 ps of that gate's
pulse with both pairs enabled, and the other gate must not cross half of vdd.
pulse_route_errors counts every gate and cycle that breaks this, and also any failed
measurement and any enable change outside the low phase of ref. The largest width change and
the largest excursion of the disabled gate are printed as pulse_route_width_spread_ps and
pulse_route_off_peak_pct, and each reads -1, which fails, when a pulse or a peak is missing. In
a trial run at typical with the last eight changes moved 0.33 ns later, into the pulse, those
pulses were cut to 30.9 ps and the deck printed 16 errors (eight cut pulses and eight changes
outside the low phase).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| pulse_route_errors | 0 | 0 | 0 |
| pulse_route_width_spread_ps (limit 1 ps) | 0.112 | 0.055 | 0.115 |
| pulse_route_off_peak_pct (limit 10 %) | 0.133 | 0.151 | 0.144 |
| pulse_route_width_a_ps, both pairs enabled | 34.16 | 38.92 | 29.93 |
| pulse_route_early_change_ps, after ref falls | 12.9 | 13.4 | 12.6 |
| pulse_route_late_change_ps, before ref rises | 297.2 | 296.5 | 297.7 |

A routed pulse, with one driver of the selector switching, is 0.05 to 0.12 ps narrower than
with both pairs enabled. The run takes 71 s of one thread at tt, 119 s at ss and 95 s at ff on
a shared machine.

## Spur bench

In quarter mode at 29/4 the crossing that each reference pulse meets steps by one each reference
cycle (A rising, B rising, A falling, B falling). Once the tracking logic's prediction holds,
each pulse goes to the pair whose crossing it meets, so B takes every other pulse. Two effects
put spurs on the output. Any difference between the timing of A's and B's injection alternates
the correction and gives a spur at 200 MHz from the carrier. The static pull, which the injected
pair takes back at every pulse, gives a sawtooth of phase and a spur at the reference offset
(400 MHz) and its harmonics. The spur bench (`signoff sim signoff/ocafracmult.toml spur --corner
CORNER`) measures the timing differences and the phase responses on transistors and runs the
model with them.

| Part | What it runs | Figures |
|---|---|---|
| Pulse path | pulse_gen and phase_sel with A and B enabled and trim 10, driven through kit inverters and loaded by the eight-fin switch gates, one reference pulse for the nominal circuit and for each of 30 seeds | pulse_skew_ps, the skew of B's pulse centre against A's |
| Ring | The ring with its pair loads at the 29/4 codes, settled once, then the nominal ring and every seed started through .ic from that state and measured over four ring cycles; the same settling run at a fine code 48 higher gives the fine gain | pair_skew_ps, the largest departure of any pair crossing from its 30-degree slot, taken from A rising |
| Response of A alone | The whole top at the 29/4 codes with A alone enabled, five pulses spread over one crossing spacing, five aimed from them, and five more inside the decision bracket while it is still wider than 3 ps, in at most two more runs | beta_quarter, pull_pct, decision_ps, null_ps, strobe_offset_ps |
| Quarter response | The whole top at the 29/4 codes with A and B enabled, five pulses in one run, aimed at the decision instant, 5 ps either side of it and 20 ps either side near the ends of the lock region | beta_both, pull_both_pct, decision_both_ps, null_both_ps, strobe_offset_both_ps |
| Model | The model with the tracking RTL at 29/4 and one pair a pulse, started with a crossing at the decision instant of A alone, 200 cycles to settle and 128 measured, once with each sign of the pair skew against the pulse skew | spur_dbc, the spur at every offset (spur_100mhz_dbc to spur_1400mhz_dbc), pull_model_pct |

Every seed shifts the threshold of every device of its block (delvtrand, sigma of
vt_sigma_fin over the square root of the fin count, NumPy seeds 1 to 30), and each skew figure
is the larger of 3 sigma and the worst seed. The pair figure takes that statistic for each of
the eleven crossings after A rising and keeps the largest.

Both skews are put on the pulses that go to B, which puts all of them into the 200 MHz spur.
The pulse skew moves the pulse alone. The pair skew moves B's crossings against both the pulse
and the strobe, so in the model's ideal ring it moves both.

The ring can slip a crossing while it acquires, so the start phase does not fix the crossing
that a given pulse meets. The skews therefore begin at pulse 40, after capture, and a run of the
same start without them reads the crossing met there. The bench fails unless the crossings that
the logic decodes in the measured window step by one each cycle from there with the skewed
cycles on B, and unless every pulse of the window went to the one pair whose crossing it met.

The model takes the response of A alone for the pulses on one pair (B alone is the same response
a quarter cycle later) and that of A and B together for the pulses of capture. It adds a pulse's
shift to its ring as a rate while the pulse is high, so its phase moves during the pulse and it
would take a smoothed copy of each measured response. The bench therefore adds a constant and
one harmonic to each fitted series so that the model gives the measured shift and slope at the
decision instant, and prints the model's own correction as beta_model and beta_model_both. By
the time the model's samplers strobe, its ring has also taken part of the pulse's shift, so the
strobe (model_strobe_ps) is placed where the samplers flip for a ring whose undisturbed crossing
lies at the decision instant of A alone. With the strobe at the decision instant itself, the
model settled at typical with a pull of 0.06 % against the 0.14 % of the transistors.
pull_model_pct is the pull of the fine code that the model's logic settles at, which can sit
one or two codes (0.013 % each) from the measured pull.

The null is taken where each fitted response rises through the middle of its measured range,
which is where a ring centred in its lock range settles. strobe_offset_ps is the decision
instant less that null, untrimmed.

The spur is measured at every output edge of the window, the model ring's rising crossings of
pair 0 (edge_spurs in benches/measure.py). A line of the ideal period (four reference periods
over 29) is laid through the edges, a straight line through the means of the four-cycle
patterns is taken off to remove a slow drift, and each edge's departure from the line is the
output phase there. A sideband's level is 20·log10(|X|/K) for the K-point DFT of that phase in
radians, which is the amplitude of its phase in radians over two, and it is given at every
multiple of 100 MHz below half the output frequency. A static pull p reads 20·log10(p·N/4) at
400 MHz. Note that a phase sampled once a reference cycle cannot show that sideband, because the
sawtooth repeats every reference cycle. Sampled at the output edges, the sawtooth's harmonics
near the output frequency fold onto the other offsets, so a pull also shows at 100 to 300 MHz,
15 to 20 dB below its reference sideband. Only rising edges are used, so near half the output
frequency a level reads up to 6 dB above that of a clock whose falling edges lie midway between
its rising edges.

One pulse in four (A rising) is centred within a picosecond of an output edge, and the model's
ring has taken part of that pulse's shift at the edge. That edge sits 1.4 ps (tt) to 2.0 ps
(ss) off the sawtooth, which puts a floor of -52 to -58 dBc at every offset in the model.

The figures below come from the spur runs at each corner's own wire load (`signoff sim
signoff/ocafracmult.toml spur` at each corner of this revision, run on 22 December 2026). The
spur is the model's, run with skews and responses that the bench measures on the schematic. The
other figures come from the schematic.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Source |
|---|---|---|---|---|
| spur_dbc, largest spur at any offset (limit -30 dBc) | -41.3 dBc at 400 MHz | -52.5 dBc at 200 MHz | -43.2 dBc at 400 MHz | model |
| spur_400mhz_dbc | -41.3 dBc | -57.7 dBc | -43.2 dBc | model |
| spur_200mhz_dbc | -46.3 dBc | -52.5 dBc | -47.9 dBc | model |
| pulse_skew_ps, B's pulse centre against A's | 0.38 ps | 0.51 ps | 0.30 ps | schematic |
| pair_skew_ps, largest pair departure from its slot | 1.55 ps | 1.37 ps | 1.32 ps | schematic |
| pair_b_skew_ps, B's crossings alone | 1.26 ps | 1.09 ps | 1.08 ps | schematic |
| beta_quarter, A alone at its decision instant, and beta_model | 0.56 | 0.31 | 0.53 | schematic, model matched to it |
| pull_pct, A alone at its decision instant | -0.142 % | -0.003 % | -0.116 % | schematic |
| pull_model_pct, the model's settled code | -0.115 % | +0.002 % | -0.092 % | model |
| decision_ps, A alone, after the pulse centre | -0.65 ps | 5.63 ps | -0.73 ps | schematic |
| model_strobe_ps, after the pulse centre | -2.64 ps | 3.59 ps | -2.50 ps | model |
| null_ps and strobe_offset_ps, A alone | -2.12 and 1.46 ps | -3.13 and 8.76 ps | 1.35 and -2.08 ps | schematic |
| beta_both, A and B together | 0.66 | 0.42 | 0.66 | schematic |
| pull_both_pct, A and B together | -0.586 % | -0.181 % | -0.470 % | schematic |
| decision_both_ps, A and B together | -5.82 ps | 7.83 ps | -3.33 ps | schematic |
| fine_lsb_ppm, ring alone | 137.8 | 121.3 | 131.1 | schematic |
| pulse_width_difference_ps, B's width less A's | 0.81 ps | 1.07 ps | 0.57 ps | schematic |

Both skews stay inside the budget of 3 ps for the pulse path and 2 ps for the pair spacing. At
tt and ff the reference sideband is the largest spur, and the pull of A alone stays inside its
bound of 0.2 % (ocafracmult architecture, Budgets). The decision bracket of A alone is 3.0, 5.2
and 4.0 ps wide at tt, ss and ff (at ff after the five extra pulses, from 23 ps). The quarter
response's pulses are aimed from stored data, which placed them up to 12 ps from their targets
at tt and 14 ps at ss, so the figures of A and B together carry brackets of 11 and 17 ps there.
The model has one phase response for all four crossings and pulses of one width, so the width
difference between A and B is printed but not run. In two runs at ss, a pulse that met A
falling 3.4 ps after the pulse centre shifted the ring by 6.7 ps, and one that met B rising at
2.8 ps by 7.9 ps, where the slope accounts for 0.2 ps of the difference. The model leaves such
a difference between crossings out as well.

The bench took 3.6, 3.0 and 4.8 minutes at tt, ss and ff, with 6.5, 5.6 and 8.4 minutes of
processor time, on a machine shared with other runs. The transistor runs go three at a time.
The response of A alone takes two or three runs in turn (142 to 248 s of ngspice) and sets the
time, ahead of the ring seeds (73 to 96 s) and the quarter response (69 to 83 s).

## Mux bench

The mux bench (`signoff sim signoff/ocafracmult.toml mux --corner CORNER`) shows on transistors
that the output never carries a pulse narrower than 40 % of its period while the mode changes
or the reference fails. The deck is the whole analog top (spice/top.sp) with the whole control
logic through d_cosim in Icarus. The reference enters through a kit inverter, and every code,
enable, gate, output select and trim leaves its bridge through the top's kit inverters, as in
the loop bench. The ring starts from .ic at the 29/4 preset codes, with pair A rising at the
decision instant at the first gated strobe (three free runs predict the reference delay, and
the run reports where it landed). The 28/4 fallback codes come from a preset table of the
codes bench in the same way.

One chained transient of 47 reference cycles runs every event through the register block. The
sequence is a preset release at 29/4, a 1 % supply step in quarter mode, a gap of five missing
reference edges (one short of the monitor's threshold), a stop (CONTROL start), a preset release
at the fallback codes, a loss of twelve edges and the reference's return. The returning edges
after the gap and after the loss are shifted by 0, 0.35 and 0.7 of the output period at tt, ss
and ff. The bench measures every high and low pulse of clk_out against the period of the ratio
in use, prints the narrowest as mux.min_pulse_pct and the narrowest of each event, and counts
the events whose mux transition was seen as planned (mux.events_seen). Each event is seen when
the output is released with the right pairs and rate, keeps running through the step and the
gap, is acknowledged stopped and held low, or when the monitor clears the injection gate and
holds the fine code.

The lock detector needs 128 cycles even at window shift 3, so a run this short never reports
lock, and the supply step always shows the outcome where the output keeps running. The stop
through the sequencer is the same mux transition as the lost-lock exit (RUN to STOP, out_sel
to stop). The logic bench takes the lost-lock exit on the same step around the model.

`make mux-long` runs three chains a corner, 104 cycles each, with 10 to 20 cycles after every
event and the returns at 0, 1/3 and 2/3 of the output period. Its results are in
doc/simulation_time.md.

## DAC bench

The dac bench (`python3 benches/bench.py dac`) measures spice/fine_dac_unary.sp, the unary
replacement of the fine DAC, at the ring's supply. It first runs the ring of spice/ring.sp with
today's DAC at the corner's 29/4 preset codes twice, with 3 µA taken from vring and then 3 µA
added, and reads the frequency over six periods from 3 ns. The slope gives the conversion from
current to % of f, and the mean vring of the two runs is the voltage at which the DAC is held.
Both runs share the same window, so the period creep after the .ic start cancels.

The DAC and the bias then run in DC with vring held by a source. Every code line is a
behavioural source that follows one index, and each code state is a point of a DC sweep of that
index, so every point starts from the last. The states are the tracking codes 0 to M at the
middle coarse count, every coarse count at three tracking codes, and the empty and full DAC. A
first run of the nominal circuit gives a coarse cell's worth in tracking cells at that corner
(n), and the three tracking codes are then the down re-centre, the middle and the up re-centre,
n cells apart. The second run repeats the sweep for the nominal circuit and seeds 1 to 30, with
every device of the bias and the DAC given its delvtrand.

| Figure | How it is read |
|---|---|
| dac_track_step_nominal_pct | Mean tracking step of the nominal circuit, in % of f |
| dac_track_step_min_ratio | Smallest step over the nominal step, each step taken as the lower of nominal − 3σ and its worst seed |
| dac_track_step_max_ratio | Largest step over the nominal step, each step taken as the higher of nominal + 3σ and its worst seed |
| dac_track_span_pct | Half the tracking segment's span, nominal circuit |
| dac_fine_range_pct | Empty to full DAC (coarse range and tracking span), nominal circuit |
| dac_recentre_jump_pct | Change of current when one coarse cell turns on and n tracking cells turn off (up), or the reverse (down), over every coarse cell, as the larger of the nominal jump's size plus 3σ and the worst seed |
| dac_step_transient_ratio_2p5ns, dac_step_transient_ratio_100ns | Change of the DAC's current 2.5 ns and 100 ns after one tracking cell turns on, in a transient with the gate filters in place, over the static step |
| dac_recentre_transient_ratio_2p5ns, dac_recentre_transient_ratio_100ns | The same for an up re-centre, over the static tracking step |
| dac_track_gain_sigma_pct | Sigma of the seeds' mean tracking step against the nominal one |
| dac_track_step_own_min_ratio, dac_track_step_own_max_ratio | The step ratios with each seed's steps taken over that seed's own mean step, which leaves out the common gain error |
| dac_track_span_seed_min_pct, dac_fine_range_seed_min_pct | The span and the range of the worst seed |

The rows dac_track_step_min and dac_track_step_max judge the two step ratios,
dac_recentre_jump judges the jump in % of f against 0.046 % (a twelfth of the smallest quarter
lock range measured, 0.55 % at ss), and dac_track_span judges the worst seed's span. The
missed ones stand on the pending list. Each circuit runs in a deck of its own, started from a
nodeset of the bias's operating point under the same seed, because at ff the supply-insensitive
bias under the DAC found no operating point from ngspice's own start for several seeds. Where
even that fails, a run with a 1 GΩ shunt on every node gives the start, and the real run keeps
the 1 TΩ shunt. The two edge transients (20 ps edges through 2.5 kΩ, reltol 1e-5) print their
figures without a row, and where their operating point does not converge the bench prints that
they were not run. The bias's own mismatch moves vbp, and with it the base, the
coarse cells and the tracking reference together, so it enters the step ratios as a gain error.
The own-step figures show the share that comes from the cells. A large change of the code state
can leave a DC point on a singular matrix for a moment, and ngspice then finishes it by gmin
stepping. The bench accepts those warnings and fails on any other error.

These results come from the schematic, one `signoff sim` run of the dac bench at each corner
on the design with 29 coarse cells (1,280-fin sram source and 2-fin switch) and 104 tracking
cells (40-fin sram source and 1-fin switch), 272 devices.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| vring (V) | 0.3664 | 0.3482 | 0.388 |
| Conversion (% of f per µA) | 0.08686 | 0.09096 | 0.06396 |
| Coarse cell in tracking cells | 31 | 32 | 31 |
| Nominal step (% of f) | 0.01335 | 0.01491 | 0.01206 |
| Step min ratio | 0.341 | 0.572 | 0.192 |
| Step max ratio | 1.722 | 1.437 | 1.856 |
| Span a side (% of f) | 0.694 | 0.775 | 0.627 |
| Fine range (% of f) | 13.40 | 15.22 | 12.06 |
| Re-centre jump (% of f) | 0.0362 | 0.0347 | 0.0446 |
| Jump ratio | 0.206 | 0.230 | 0.305 |
| Tracking gain sigma (%) | 14.8 | 8.8 | 16.9 |
| Worst seed's span, range (% of f) | 0.546, 10.69 | 0.644, 12.73 | 0.451, 8.82 |
| ngspice time (s) | 79 | 101.5 | 80.2 |

## Power bench

The power bench (`make power`) runs the whole analog top on transistors at typical, locked at
10 in fallback (pair A alone, 4.0 GHz), with the tracking logic through d_cosim at its tracking
gain. It starts in lock through .ic at the 40/4 preset codes, settles for ten reference cycles
and averages the supply power over the next eight. A run-time copy of the top and ring netlists
puts every block's vdd on a branch of its own, fed from vdd through a 0 V source, and the bench
checks that the branches add up to the total and that every reference cycle of the window
carries ten output edges. The reference's source inverter, the logic and its bridges are
outside the IP's analog blocks and outside the figure.

## Logic flow

flow/run.sh runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform asap7) on
ocafracmult_ctrl with the constraints in flow/constraint.sdc: synthesis through read_slang at
the slow corner, floorplan, placement, clock tree, repair at the slow and fast corners together
after the tree, and routing. The routed block is then opened once for each corner with that
corner's Liberty alone and parasitics from the kit's extraction rules, and timed with a 5 %
early and late derate. Power is estimated at the typical Liberty for 4.0 GHz operation (ref at
400 MHz, div_clk at 500 MHz), vectorless, with the inputs toggling once in ten reference
cycles and the sampler outputs every other cycle. The script runs on two threads, and
`make flow` runs it outside sign-off into build/flow.

`flow/run.sh constraints` is the constraint check. It runs the stock flow's synthesis alone and
then check_setup on the synthesised netlist with the same constraints, once with the kit's slow
Liberty and once with its fast Liberty, and prints the larger count of findings (row
synth_unconstrained). It takes about a minute, so the planted wrong-port clock fault is aimed at
it. Under that fault a patched copy gave 814 findings against none on the clean constraints,
and flow_unconstrained judges the same check on the routed logic.

| Constraint | Value | Where it comes from |
|---|---|---|
| ref | 2,500 ps | the 400 MHz reference |
| div_clk | 985 ps | band 0 at the top fine code at ff (8.118 GHz) over 8, the fastest that the band search can set |
| samp input delay | 64 to 177 ps after ref, captured on its falling edge | ref to strobe (31.8 ps at ff, 51.4 ps at ss) plus the sampler's decision delay (33.1 ps at ff with 10 mV, 125.0 ps at ss with 1 mV) |
| reg_* inputs, reg_rdata | 50 to 1,000 ps on ref | budget |
| status and analog control outputs | 0 to 500 ps | budget |
| uncertainty | 25 ps setup, 10 ps hold | |
| derate | 0.95 early, 1.05 late | |

Every crossing between ref and div_clk either enters a two-register synchroniser (the Gray
counts of fcount and refmon, the handshakes of refmon and seq, out_stopped) or carries a word
that is static when it is captured (the monitor's held fine code and the code loaded into the
sequencer), and each is bounded by one div_clk period with no hold check. The kit's Liberty
corners are not the project's (SS is 0.63 V at 100 °C and FF 0.77 V at 0 °C).
