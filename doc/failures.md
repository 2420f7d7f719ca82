# Design failures

Each entry gives what failed, why, and what was changed. They are listed in the order they
were met while the blocks and the first loop were built.

## Sampler offset with two-fin inputs
The first sampler used an nfin=2 PMOS input pair to keep the ring load small. Its 30-seed
offset came out at 46 to 49 mV (3 sigma) at all three corners against the 20 mV target,
because two input devices of two fins alone give about 15 mV sigma. The ring nodes carry
tens of femtofarads of bank capacitance, so the input pair was enlarged.

## Inverter-only pulse delay
A pulse generator whose width came from an inverter chain moved +42 % at the slow corner and
-26 % at the fast corner, too much for the 25 to 45 ps window. The delay is now set mainly by
a resistor into a gate load, which moves +19 % and -15 %.

## Floating pulse-trim node
The first pulse-width trim switched an ideal capacitor with an nMOS, which left a node with no
DC path. The trim loads are now nMOS gates on the delay node, with their channels tied to the
inverted trim bits.

## No operating point at the fast corner, and from the kit's extracted cells
The operating point failed at ff_0p735v_m40c for the pulse chain, and for the divider's
dynamic TSPC nodes at every corner. The whole top failed its operating point at typical as well.
Every bench now starts from a supply ramp (uic), which is also the power-up case.

## Kit cells from the extracted view
The kit's extracted cell netlists (with their RC networks) gave the whole top 7,697 circuit
equations, an operating point that did not converge, and time steps that collapsed at a 6 ps
step ceiling on a node inside a kit inverter. The kit cells are now taken from the kit's
schematic netlist by tools/kitcells.py, with the estimated wire load on every inner net like
the project's own blocks. The top then has 2,015 equations.

## ngspice control-language traps in the block benches
`<` and `>` in `let` and `if` are shell redirections, so a comparison silently failed while the
bench printed a passing count; the benches use `lt` and `gt`. `$dev[nfin]` is read as a list
index, so the mismatch loop uses `{$dev}`. Vectors made with `let` vanish when a new transient
plot starts, so loop state is kept in `set` variables. A failed `meas` keeps its old value, so
each bench presets a failing sentinel before it measures.

## Icarus and SystemVerilog details in the tracking logic
Icarus 13 returned 1 from `$isunknown` on a concatenation of known values, so the testbench
assigns the concatenation to a vector first. A variable named `before` (a SystemVerilog
keyword) gave misleading syntax errors and was renamed. Constant part-selects inside
`always_comb` drew "sorry" warnings and were moved to `assign` statements.

## Least-squares frequency biased by the quarter pattern
A plain least-squares fit of output edges read 11.4 ppm on a test signal of 10 ppm with a 3 ps
four-cycle pattern. The frequency error now averages each block of 29 output edges before the
fit, which removes the pattern's bias to within 0.05 ppm.

## First transistor loop slipped every eleven cycles
The first whole-loop run at 29/4 (typical corner, 84 reference cycles) read the crossings in
the right order (c stepping by one each cycle) but slipped every 11 to 12 reference cycles, with
the edge drifting about 4 ps a cycle between slips. Two causes showed in short phase-response
runs of the top with one pulse. The ring's response to a pulse is one-sided: a pulse that comes
after the crossing pulls the crossing to the pulse's trailing edge, while one that comes before
it moves the crossing by only about a third. And the strobe sat at the pulse centre, about
11 ps before the injection null, so the tracker held the ring where each pulse delayed it and
the ring drifted late between pulses. The strobe's delay in phase_sel was moved to the measured
null (38 kΩ in place of 9 kΩ).

## Switch drivers sized for the wrong switch
phase_sel and pulse_gen were first sized for an 8-fin injection switch. The ring's switch was
then sized at 24 fins, so the drivers were scaled up by three, the replica's dummy load was made
equal to the switch, and the pulse bench now loads the drivers with 24-fin gates. The nominal
trim became 10, because trim 01 falls to about 24 ps at the fast corner with the faster driver.

The switch later went back to 8 fins, and the drivers stayed three times too large. The selector's
NAND gates, its output inverters and the strobe replica's set stage are now sized for the 8-fin
gate (NAND 4p/6n, inverter 8p/6n). The pulse generator's output stage keeps its size, because a
smaller one widens the pulse by 3 to 4 ps. The pulse bench gave these figures before (commit
c48eb68) and after (commit c398a97) the change.

| Figure | ss_0p665v_125c | tt_0p70v_25c | ff_0p735v_m40c |
|---|---|---|---|
| Width at trim 10 | 38.0 to 38.9 ps | 33.5 to 34.2 ps | 29.4 to 29.9 ps |
| Gate rise, 10 to 90 % | 4.9 to 5.6 ps | 3.5 to 3.9 ps | 2.8 to 3.1 ps |
| Charge through the switch with 10 mV across it | 0.222 to 0.222 fC | 0.318 to 0.320 fC | 0.410 to 0.430 fC |
| Supply power of pulse_gen and phase_sel | 7.07 to 5.87 µW | 6.97 to 5.88 µW | 8.06 to 6.70 µW |

The slower gate edge costs no charge, because the switch conducts only near the top of the gate
swing and the width at half swing grew a little.

## Code search ran out of crossings in the slowest band
The loop bench's code search first measured band 63 for its period line, where the ring runs at
about 1 GHz and a 2.7 ns run held only two crossings. The line is now taken from bands 0 and 32,
and each free run lasts long enough for four periods at the slowest frequency it can meet.

## Sampler kickback slowed the ring by 1.7 %
With the offset-trimmed sampler (each input two 16-fin devices in series) the whole loop did not
lock at all. The ring ran at 2.86 GHz against 2.909 GHz free running, and the crossing met by
the pulse walked through A and B every cycle. The alignment run, which has strobes but no
injection, showed why: every strobe lengthened the next ring periods by 30 to 40 ps in all,
because the StrongARM's tail and latch swing couple into the twelve ring nodes through the large
input gates at the very moment the deciding pair crosses. The same happened with 24-fin
injection switches, so the switch was not the cause. The input pair went back to two fins, which
brings the kickback back to what the first loop saw and leaves the 20 mV offset target open.
The two-fin pair with the large latch of the offset-trimmed design does not resolve a 1 mV input
at the slow corner, and its run fails its time step at the fast corner, so both sampler rows
stand on the pending list until a sampler with an isolated input is drawn.

## Band sweep over its time limit at the slow corner
The bands bench took longer than its 30-minute limit at ss_0p665v_125c while four whole-loop runs
shared the machine (one sweep of 64 bands took 15 minutes). It now has 75 minutes. At the fast
corner it finished and showed a supply sensitivity of 1.59 % per % against 0.66 at typical.

## Mux and divider benches read their comparisons as redirections
The first whole sign-off voided every clk_mux run, because its pulse search ends on a measure
that finds no further crossing and signoff treats that as a failed measure that other figures
rest on. The measure is now listed in the bench's may_fail. The same benches compared values
with `<` and `>` inside `if` and `while`, which ngspice can read as redirections, so every
comparison in the clk_mux and div8 decks now uses `lt`, `gt`, `le`, `and` and `or`. Both benches
were rerun at the three corners and give the same figures as before.

## Cosimulated ports wider than 32 bits
The first loop run with the gear-shifted tracking kept the fine code at mid-scale for all 78
reference cycles (24,454 ppm at typical), because the logic never left reset. d_cosim with
Icarus passes at most 32 bits a port: the 34-bit input of the tracking wrapper lost its two top
bits (the clock and the reset), and a short deck with a 33-bit output stalled outright. The
tracking wrapper now takes N mod 4 in place of the whole ratio, which brings its input to 30 bits,
and every cosimulated port stays at 32 bits or fewer.

## Band sweep over its share of the CI time
The 64-band sweep took 94,000 time points at a 3 ps ceiling whatever the band's period, 17.6
minutes at typical and 21 minutes at the slow corner. Each fine end now runs as its own
transient, with the bands swept in groups whose periods span at most 1.5 and a time step of 50
points a cycle of the group's fastest band, capped at 10 ps. The bench takes 5 to 6 minutes a
corner on a loaded machine (23,000 time points). Against a four times finer step the figures read
0.09 to 0.36 % slow.

## Time step collapse above 10 ps in the ring
With a ceiling of 12 to 20 ps the time step collapsed near xring.p1, and at the fast corner also at
7 and 10 ps. Gear integration, itl4, gmin, rshunt, KLU and trtol did not help. The sweep keeps a
10 ps ceiling, runs a collapsed run once more at half the step, and holds both supply runs at one
step so that their difference carries no step error.

## First band measured before the bias settled
The old sweep measured band 0 within 0.85 ns of the supply ramp, before the bias and the DAC had
settled, which read 0.3 % fast at typical and 1.2 % slow at the slow corner. Band 0 is now measured
alone after 1.2 ns, and each group's first band after 1 ns. A fine code switched inside a run
needed three to four cycles to settle and once collapsed the step, so each fine end is a run of
its own.

## Band search testbench stuck at time zero
The band-search testbench hung at time zero on unknown codes, and the div_clk-domain flops were
never reset because rst_n started low with no edge. The behavioural ring now waits for known
codes, and reset starts high and falls.

## Ring-cell fault passed the start-up bench
A ring_cell with one latch device coupled to its own side still started and reached a 0.688 V
swing at typical, so the start-up rows did not catch it. The short ring bench measures the
differential duty cycle of every pair, which moves by 9 to 11 % with that fault and by under
0.3 % without it.

## Band search chose a band that missed its target at the slow corner
The sequencer took the slowest band whose mid-code count reached the target and gave up when
fine codes 0 and 1023 did not bracket it. At ss_0p665v_125c, 39/4 (3.9 GHz) lies between the
mid code of band 4 (3.890 GHz) and the bottom of band 3 (3.931 GHz), so band 3 was taken and
the search failed, although band 4 brackets the target. The bracket check now moves one band
slower when fine code 0 is still above the target and one band faster when fine code 1023 is
still below it, up to three times before it sets cal_failed. Each end must also pass the target
by a whole count, because a count can read one high or low. The worst search margin at
ss_0p665v_125c went from -0.80 % to +1.55 % (bands bench, transistors). The band-search
testbench also read a failed ratio's state as the next ratio's result for a cycle or two, and
now waits for the sequencer to leave FAIL after each start.

## Sampler decision past the late edge of the lock region
The strobe edge was set at the measured injection null, and the StrongARM decides 11.5 ps after
its strobe at typical and about 15 ps at the slow corner, so track held the deciding crossing at
+28.0 ps after the pulse centre at typical and +32.5 ps at slow. The quarter lock region, measured
from the phase response of one pulse with A and B fired together, runs from about -23 ps to
+20.6 ps, so the decision lay past its late edge, where the per-cycle correction is negative
(-0.38 at typical) and the ring drifts off. The replica inverter, its dummy load, the 38 kOhm
delay and the NOR latch were removed from phase_sel. The strobe is now a NAND latch set by the
replica's first stage, so it rises one stage after the pulse like the switch gates and follows
them over the corners. The decision then falls at -2.3 ps (typical), +1.2 ps (slow) and -3.8 ps
(fast) after the pulse centre, 18 to 21 ps from the nearer edge of the lock region. The region
itself is 0.6 to 0.75 % of the frequency wide, not the 0.15 to 0.2 % first estimated, which was
the pull at +28 ps.

## Phase-response runs that never retried
At the fast corner a phase-response run stopped on a "singular matrix" warning on a pulse_gen
trim device, and at typical a dense run collapsed at 31.4 ns, but the shared runner retries only
when its first error line says "timestep too small". The phase-response runs now rerun once at
half the step ceiling on either failure.

## Period creep after the .ic start
After its .ic start the ring's period creeps for about 10 ns, so one period fitted over a whole
phase-response run turned the creep into shift errors of up to 1.5 ps on the first pulse at the
slow corner. Each pulse's shift now comes from the periods fitted to the two segments around it,
and the first measured pulse comes at 4 ns. The code search measures during the same creep, so a
settled ring runs 0.12 % slower than the search reports at the slow corner and 0.04 % at typical.

## Gear shift collapsed while the ring slipped
Injection pulls the quarter ring 0.47 to 0.50 % slow at typical with the crossing at the
decision instant, and a free-running offset below about 0.1 % is outside the lock region, so a
loop that starts from the code of its injection-off search slips until track has raised the
code. The first gear-shifted track dropped one gear at every reversal of the decision, and a
slipping ring reverses its decisions at the beat. The typical transistor loop dropped to the
tracking gain within 20 cycles and then slipped for the rest of its 78 cycles (4,874 ppm, fine
code stuck at 291 to 293), and the model fitted at typical did the same (-3,709 ppm, code 303 of
the 334 it needs). track now drops a gear only at a reversal that follows four snapshots in a row
that agree with the prediction, and returns to the start gain on a crossing that breaks the
prediction. The same model run then settled at code 334 with 0.003 ppm and 0.60 ps of wander.

## Logic outputs wider than d_cosim passes
The whole logic's cosimulation wrapper first had a 47-bit output vector with the register read
data, and ngspice stalled on it. The wrapper now leaves the read data out (31 bits), and the
registers are read back in the Icarus testbenches.

## Model fine search with shortened windows
With the count windows an eighth of the product's, the logic's own fine search landed at code
549 against 472 at typical (1 % fast), outside the lock range, and the lock timeout restarted
the sequence. The cause was in seq: the fine correction shifted the count error by
window_shift + 1 in two bits, which wraps to 0 at window shift 3, so the long-window correction
moved 1 LSB a count instead of 16. The sum is now three bits wide, and the control logic
testbench has a cold start to 29/4 at window shift 3 (released after 3,749 reference cycles).
The model bench still starts the logic through its PRESET command with the transistor codes,
because that costs fewer cycles.

## Model pulse narrower than its delay
A model pulse narrower than the measured delay had to run the ring phase backwards to give it.
The model pulse now takes the measured width, which smooths the response by 7 % on its first
harmonic. OpenVAF also ignores idt's initial condition after time zero, so the start phase is
added outside idt, and wrdata needs numdgt=12 to keep time points 10 fs apart.

## Whole loop read back with repeated time points
The whole transistor loop at the slow corner wrote time points closer than the eight digits
that wrdata prints, so its waveform file had a time column that did not increase and the bench
stopped reading it. The loop decks now print 12 digits, as the model deck already did.

## Bunched phase-response pulses at the fast corner
Each fallback pulse pulled the ring by about -8.4 ps at the fast corner, which the golden-ratio
delays did not allow for, so the twelve pulses bunched in three groups and the decision instant
lay in a 60 ps gap. The least-squares fit swung through the gap (beta -2.74, pull -3.0 %), the
model's ring ran backwards during a pulse, and the cold start stopped. The response is now
measured in a coarse run that allows for the mean pull, then a run aimed at the decision bracket
and the widest gaps, at the same simulated length. The series is fitted with a curvature penalty
chosen by leave-one-out error, and a fit that slows the ring below a tenth of its rate during a
pulse is refused.

## Quarter step mismatch at the slow corner
The 21.5 % step mismatch at the slow corner depended on where the tracking dither stood when the
step came. Moving the model's decision instant by 0.1 to 0.2 ps changed it by up to 8 points with
the same fit. With the aimed pulses the figure was 16.4 % (loop bench at the slow corner), and
moving the decision instant gives 15.4 to 18.4 %.

## Selector bench on the kit's extracted cells
The clock selector bench took 6 to 6.5 minutes a corner. Its deck instantiates only the kit
inverter, so the selector's gates and flip-flops come from the kit's extracted netlists (2,674
equations against 417 with the schematic netlists), at about 12 ms a 1 ps time point. The
measures took under 6 s. KLU and a short save list cut the run by a quarter to a third with the
same figures. The divider and pulse benches use KLU too.

## Dead pair B still locks quarter mode in the model
With pair B's injection removed, the model still held 29/4, because every other pulse meets an A
crossing and the fine tracking takes up the rest. The logic bench's quarter failure case
therefore removes the quarter injection altogether.

## Time step collapse at the fast corner
At ff_0p735v_m40c and -40 C, Newton stopped converging on nets driven by kit inverters whenever a
fast edge drove the output past the rail, at every step size down to 1e-24 s: the strobe and the
load-inverter outputs of the sampler bench, div_n and ref_in in the analog top. Gear
integration, KLU, gmin, itl4, trtol, looser tolerances, other inverter flavours and switching
off the gate-current and GIDL models did not help, and the same decks at typical and -40 C or at
fast and 25 C ran clean. The sampler bench now loads its strobe and load-inverter nets with the
wire load like every other net, and the analog top's decks at the fast corner carry
`.options cshunt=3e-17` (0.03 fF on every node, a fifth of a wire load). That shunt slows the ring
by 0.12 % at a fixed code, and 0.01 fF was not enough. The device-level cause is not known.

## Lock count lost at a window boundary
At the fast corner the transistor run started in lock lands about 24 ps early, and the settled
pattern puts an output edge 4 ps after the reference edge where the first count window opened,
so the first window counted 28 while the start settled. Both windows now open at the reference
edge of the settled pattern that lies farthest from an output edge.

## Correction sign read one decision early
The loop bench read track's decisions at the reference falls from the step on, but track
registers a decision on the reference edge after its strobe, so the first decision read was the
last one before the step. The fourth decision came with the ring 2 to 4 ps from its new lock
point, inside the samplers' offsets, and read late in one typical run, which turned the sign
row to -1 with a loop that followed the step. The decisions are now read one edge later, and
every decision made while the ring is more than 8 ps from its new lock point must read early.

## Model settling run too short at the slow corner
At the slow corner the preset code lay 42 LSB below the model's lock code, and after 160 cycles
the tracking gain was still shifting down, so the window caught 3.9 ps of wander. The model now
settles for 320 cycles before its window (0.6 to 0.7 ps in the same table).

## Icarus cosimulation cost
d_cosim steps its co-simulator at every accepted time point. With Icarus, vvp runs in a thread of
its own, so every step costs a pair of thread wake-ups, about a third of a logic-bench run's
processor time. The logic bench's cases therefore use a Verilator library built once per run
(`ngspice vlnggen`), which halved the bench's processor time. The reset test stays in Icarus.

## Verilator reset
rst_n starts low, so Verilator saw no falling edge and never ran the asynchronous reset: the
registers started at zero and the fine code took another path. The library is built with
`--x-initial-edge`, which takes the low start as an edge, as Icarus does.

## 25/4 at window shift 3
At window shift 3 the band search counts over 32 cycles, where one count is about one band step,
and the fallback and quarter codes of 25/4 both landed in band 20. The 25/4 case of the logic
bench runs at window shift 2 (bands 20 and 19).

## Phase-response runs above 3 ps
A 6 ps ceiling made the phase-response deck fail its time step on ref_in at typical, and a 4 ps
ceiling ran but lengthened the ring period by 0.06 %. The transistor characterisation therefore
stays at 3 ps, and the model bench saves its time elsewhere: the in-place sampler run is gone,
because the sampler polarity and the pair swing are read from the phase-response runs, and the
first pulse comes 2.45 ns after the start instead of 4 ns.

## Holdover error at the fast corner
With the reference removed and the supply raised by 1 % in quarter lock at 29/4, the model
fitted at ff_0p735v_m40c ran 2.035 % fast for the 25 ns before refmon held the code, against
2 %. The ring's supply sensitivity at the fast corner (1.57 %/% at the 29/4 codes) and the pull
that the tracked code still carries add up. The held code alone stays within 1.7 %. With the
selector's drivers resized the pull is smaller and the bench gives 1.980 %, met by 0.02 %, so
the row now passes with no margin (doc/attempts/holdover.md).

## Model pulse smearing the quarter response
The model adds a pulse's shift to its ring as a rate while its pulse is high, and reads the
phase response at its own running phase. That phase moves during the 34 ps pulse, both with time
and with the shift already taken, so the shift the model takes is a smoothed copy of the
measured response. At typical the model's per-cycle correction at the decision instant came out
at 0.43 against the measured 0.61, and with 2 ps on B's pulses the model gave a 200 MHz spur of
-50.1 dBc where the measured β predicts -45.7 dBc. The spur bench therefore adds a constant and
one harmonic to the fitted series so that the model's rate form gives the measured shift and
slope at the decision instant (model/fit.py, match_rate_form). The first harmonic stopped the
model ring's phase during a pulse at the fast corner, 20 ps from the lock point, so the bench
keeps whichever of the first and second harmonics leaves the ring faster. The loop and model
benches still run the plain series, so their model corrects more slowly than the transistors do.

## Pulse width at twice the wire load
The pulse width at trim 10 grew from 33.5 to 43.5 ps at typical and from 38.0 to 52.0 ps at the
slow corner, past the 45 ps limit, when every wire load was doubled, because the delay node
behind the 26 kΩ resistor carries a wire load of about the size of its gate load. It is not
fixed in this revision (doc/wire_load.md).

## Sampler hot at low supply with fast transistors or small capacitors
At 125 °C and 0.665 V with ff transistors, and at ss with capacitors and resistors 20 % low, the
±1 mV samplers read +1 mV as low after a low decision at common modes 0.15 and 0.25 V, while
5 and 10 mV inputs and every input at 0.35 V decide right. The cause was the latch memory
described under Sampler latch repeating its last answer, and the buffered latch resolves at both
crossings.

## Time steps at the doubled wire load
At twice the wire load the band bench's divider check collapsed its time step on the divider's
input at typical, and the check now runs once more at half the ceiling. With a wire load on the
tap buffer bench's output alone, the fast corner's run collapsed on the input at 0.26 ns, so the
load inverter's output carries its wire as well.

## Preamplifier delay moved the sampler's decision instant
The first sampler with a preamplifier (8 kΩ loads, strobe inverter and tail as before) decided
on the ring as it was 8 ps earlier at tt_0p70v_25c, because the preamplifier's output pole
delays the crossing that the StrongARM sees. At the fast corner the decision instant lay only
14.1 ps from the early edge of the quarter lock region, so that shift would have taken most of the
decision margin. The strobe inverter inside the sampler now has a weak pull-down and the
StrongARM a two-fin tail, which turn the tail on later and put the decision instant back within
a few picoseconds of the two-fin sampler's at every corner.

## Kick testbench strobes at one ring phase
The first kick testbench strobed every 1.25 ns. With the preamplifier's load the ring ran at
2.82 GHz, 3.52 periods a strobe, so every strobe met the ring within 36 ps of the same phase of
a half period and the other phases went untested. The gaps between strobes now grow by 37 ps
each. The same first version inverted its strobe twice, so the strobe sat high between pulses,
and its crossing loop ended on a failed measure, which signoff reads as a missing figure. The
strobe now rests low and the loop stops one and a half half-periods before the end of the run.

## Preamplifier load slowed the ring
The preamplifier's input devices conduct all the time, so each ring node sees their whole gate
capacitance, where the StrongARM's input gates were bootstrapped by their floating tail. The
free-running ring at band 14 and fine 295 fell from 2.906 to 2.801 GHz at tt_0p70v_25c and from
2.242 to 2.179 GHz at ss_0p665v_125c (kick testbench), and the kept design runs at 2.818 and
2.188 GHz. The preamplifier sampler's loop runs took preset codes searched again for it with the codes
bench at tt and ss.

## Sampler decided late in place at typical
The sampler with a 12 kΩ-loaded preamplifier met every block row, but in the loop bench at
tt_0p70v_25c its decision instant lay between +5.2 and +13.7 ps after the pulse centre, 5.2 ps
from the late edge of the quarter lock region, with a quarter β of 0.41. The decision instant
had been set on a scratch deck whose input sat at 0.25 V, while the ring crosses at 0.17 V. There
the preamplifier's outputs rose to about 0.30 V, which starved the StrongARM's PMOS inputs. The
preamplifier now runs from a one-fin tail with 16 kΩ loads, so its outputs sit at 0.17 to 0.26 V
at the ring's common mode, and decision instants are compared with the input at 0.17 V.

## Slow-corner step response with an early decision instant
With the preamplifier's one-fin tail and 16 kΩ loads the loop bench met every row at
tt_0p70v_25c, but at ss_0p665v_125c the decision instant sat at -6.9 ps after the pulse centre,
8 ps earlier than with the two-fin sampler. After the 20 ps reference step the transistor run
fell 40 ps on the first cycle and kept a four-cycle pattern of about 17 ps, its first decisions
read early, early, late, late, and the model missed its response by 118 %. The stepped crossing
lands near -27 ps, beyond the slow corner's early lock-region edge of -20.4 ps. A one-rvt-fin
pull-down in the strobe inverter moved the decision instant to -0.8 ps at ss and +0.5 ps at tt,
but the slow corner's run then moved its edge +5 ps after the step and ran a four-cycle sawtooth
of about 22 ps, and at tt the model's agreement rose to 20.8 %. The two-fin lvt pull-down was
restored. The slow corner's step response stays open, with the runs that separate its two
possible causes listed under the sampler offset attempts, and the product keeps the two-fin
sampler until it is closed.

## Ring frequency following the supply
The ring moves 0.66 % per % of vdd at tt, 0.95 at ss and 1.59 at ff against 0.8. At ff the
start-up's pull-ups, gated by vss, hold kick at 0.36 V, so Nst leaks 1.85 µA out of vbp and the
leak grows with the supply. At ss Nn2 has only 83 mV of drain under the pmos diode and leaves
saturation. The DAC base's own output conductance adds 0.45 to 0.55 %/% at every corner. A bias
that stacks each current-setting device under a wide one, lifts Nn2's drain with a slvt follower
and gates the start-up pull-ups with vn gave 0.386, 0.494 and 0.376 %/% with a 52-fin DAC base,
and 0.399, 0.534 and 0.376 %/% with a stronger DAC (bands bench). Neither is in the product,
because both lost loop and model rows (below and in the attempt record on supply sensitivity).

## Model agreement and slow-corner lock with the repaired bias
With the repaired bias and the 52-fin DAC base the loop bench's step responses differed by 25.2 %
of the step at tt and 28.7 % at ss (13.4 and 19.5 % with the product's bias). At 29/4 the ring ran
in a band with less capacitance and the transistor loop corrected faster than the fitted model
(β 0.71 at tt against 0.61), with an edge jump of about 4 ps every fourth cycle after the step.
The stronger DAC brought 29/4 back to band 15 at tt, but the jump grew to 13 ps, so the
transistor correction read as the wrong sign and the agreement fell to 74.4 %. At ss its model
settling run did not lock (7629 ppm), and in the model bench at ss the aimed pulses landed up to
13.8 ps from their targets, the fallback decision instant came out at +10.7 ps in a bracket of
+3.2 to +18.2 ps, and the cold starts never locked. The same fitted model locked with the decision
instant at 9.0 ps or earlier. No fix is made yet, and the product keeps its bias.

## Slow corner's model lock at twice the wire load
At ss_0p665v_125c with every wire load doubled, the loop bench's model settling run at 29/4 did
not lock (6,171 ppm, decision instant +5.5 ps after the pulse centre, quarter β 0.40) and the model
bench's cold starts to 8 did not lock either (7,831 ppm, fallback decision instant +9.2 ps, fallback
β 0.16), so the lock, wander, correction and agreement rows at ss turn negative in the wire-load
report. Both runs searched their own codes at the doubled load. The typical and fast corners lock
at 2x. The fallback miss matches the one seen with the stronger DAC, where the same fitted model
locked with the decision instant at 9.0 ps or earlier and failed at 10.0 ps, so the slow corner's
lock region leaves the sampler's decision instant little room on its late side. It is not fixed
in this revision, and the wire-load report (doc/wire_load.md) lists every row that it moves.

## Sampler latch repeating its last answer
The sampler missed 1 mV at ss_0p665v_125c as well as at the two crossings under Sampler hot at
low supply with fast transistors or small capacitors. Every +1 mV input that followed a low
decision read low at common modes of 0.15 and 0.25 V, while a low input after a high decision
resolved. The NOR set-reset latch hung directly on the StrongARM outputs decn and decp. Both
outputs rise together to about 0.34 V and stay within 0.1 V of each other for 30 to 50 ps before
the rvt pair parts them. In that time the held-high qb falls from 0.665 to 0.50 V through
Nmnqb1, whose gate is decp, while q, held low, does not move. Only decp sees a swinging drain on
its gate, so the latch favoured its last answer. In lock the deciding sampler sees a few
millivolts at every strobe, so the memory acted at the loop's operating point.

Each StrongARM output now drives one inverter of two p fins and one n fin, and a NAND set-reset
latch behind the inverters holds q while both inverted outputs are high. The inverters switch
near 0.36 V, above the common rise, so only the winning side's inverter moves. The sampler then
resolves ±1 mV at every corner and at all four crossings, and its worst 10 mV delay to q at
ss_0p665v_125c rises from 95 to 105 ps, well inside the half reference period before the
capture.

## Holdover at the fast corner at twice the wire load
With every wire load doubled, the holdover bench at ff_0p735v_m40c gave an error of 2.043 %
against the 2 % limit, where the corner's own load gives 1.980 %. The largest error still comes
in the 25 ns before the hold after the +1 % step. The supply term hardly moves (1.575 against
1.571 %), but the tracked code at the loss lies 0.461 % above 29/4 against 0.403 %. The tracked
code is the free-running code plus the injection pull, 34 codes at 2x and 39 at 1x. At 1x the
preset code runs 0.12 % slow of 29/4 in the model, which takes that much off the tracked code's
offset, while the 2x run searches its own code, which lands within 0.004 % of 29/4. The fast
corner's supply sensitivity of 1.58 %/% leaves only 0.42 % for the tracked code's offset, so the
figure rests on where the searched code happens to land, and the repair is the supply
sensitivity, whose third attempt is recorded in doc/attempts/supply_sensitivity.md. It is not
fixed in this revision.

## Bias settling held back by the vbp capacitor
The first bias of the third supply attempt shifted Nn2's drain above vbp with a pmos diode from
Np1's drain down to vbp, over a sink of about 0.1 µA. With a capacitor from vbp to vdd (1 pF,
then 10 fF) vbp could move only as fast as that sink or the diode's small current allowed, and
at ss it still sat at 0.30 V, against 0.16 V settled, 3.5 ns after the supply ramp. vbp is now
the source of an nmos follower driven from Np1's drain, over a sink of a few microamperes.

## DAC current still settling when the loop bench measures it
The loop and model benches take free-running frequencies from 0.5 ns after the supply ramp. With
10 fF on vbp, a 256-fin upper Nn2 and twice the copy current in the base's gate diodes, the
DAC current of the third supply attempt was still 4, 10 and 6 % short at that time (the previous
revision's was within 3 %). The loop bench at ss then gave a correction of the wrong sign and a
step mismatch of 160 %, with the edge jumping by 26 ps every fourth cycle. The capacitor is now
3 fF, the upper Nn2 64 fins, and the diodes carry eight times the copy current, so the current
is within 4 % at 0.5 ns and within 0.2 % at 0.75 ns. The loop bench then gives the right sign at
ss and an agreement of 18 % at tt, but ss still misses the agreement at 34.7 %, with the edge
jumping by 3 to 6 ps every fourth cycle (Supply sensitivity of the ring, section Attempt 3).

## Fine range at the fast corner below its first target
With the third supply attempt's bias there is no start-up leak, so the bias current at ff is no
larger than at tt, and the bits (which copy
it) carry less there while the base keeps its current, and the smallest fine range at
ff_0p735v_m40c is 10.5 % of f in the bands bench against the block's first target of 12 %. The
band overlap stays above 50 % and the search margin at 3.11 %, so no row moves. It is not fixed
in that attempt, which the product does not carry.

## Model that never took up the pull after matching
With the quarter series matched to the model's rate form at the late end of the decision
bracket, the loop bench's settling run at ss_0p665v_125c held the fine code at the free-running
preset (496) for all 332 cycles and ended 4,558 ppm off, and at ff_0p735v_m40c 7,671 ppm off,
while the early end locked at both corners. The match adds a constant and one harmonic that are
exact only at the decision instant. Of the two harmonics the bench kept the one that left the
ring fastest during a pulse, which at ss was the second, and that flattened the curve from -29
to -14 ps after the pulse centre to within 1 ps, so a ring slipping through it gave track as
many early as late decisions and the code dithered by 4 LSB about the preset. The match is now
the harmonic whose rate-form shifts lie nearest the measured points, and the settling run
starts at the code that the pull at the decision instant brings to 29/4, so the model is used
near the lock point where it is matched.

## Transistor run's base pattern still moving at the step
The base pattern of the transistor run started in lock was taken from cycles 5 to 8. At
tt_0p70v_25c it still moved by 2.5 ps at cycle 9 and 1.5 ps at cycle 10 against the pattern four
cycles earlier, because the start lands 20 to 30 ps from the lock point on a flat part of the
phase response, and in the clean clone before this revision the response after the step sat 3
ps below the model's at every cycle. The run now settles for 15 cycles, and the bench fails
unless the last two patterns before the step agree within 0.5 ps and one tracking step's dither.
At ss the same check found a run started between a locked and an unlocked model's codes (513
against 528) drifting by up to 13 ps, which the start above removed.

## Matched model that overshot the step's first cycle
With the series matched at the decision instant alone, the loop bench at ff_0p735v_m40c gave a
step mismatch of 29.4 % (early end) and 22.7 % (late end) at the first cycle after the 20 ps
step, where the transistors corrected by 0.42 and the model by 0.71. The step moves the crossing
20 ps away from the decision instant, and there the match had bent the curve by up to 7 ps
from the measured points. The series is now first fitted so that the model's rate form puts its
shifts on the measured points (within 0.05 to 1.4 ps rms at the three corners), then matched at
the decision instant, and the same run gave 14.5 % at ff, 15.3 % at tt and 7.4 % at ss.

## Aimed pulses landing far from their targets
Each aimed pulse is placed from the coarse run's curve, so the error of that curve at one
pulse moves every later pulse. With four of the five aimed pulses inside the coarse decision
bracket, the later ones landed up to 6 ps off in the loop bench at ff, where the bracket came
out 12.1 ps wide and the late end's decision margin 8.9 ps, and up to 16 ps off in the model
bench's fallback response at ss, where the decision bracket came out 14 ps wide with β 0.21 at
its middle, and both model cold starts ended 7,570 ppm off. Three of the five are aimed into the bracket
again, which gave brackets of 10.7, 4.7 and 4.3 ps at tt, ss and ff in the loop bench.

## Quarter cold start at 39/4 on the logic bench's own table
The first logic bench run on a table measured in its own run, with the series matched at the
decision instant alone, missed cold_39: the decision instant (9.25 ps after the pulse centre)
put the 39/4 lock point at the late edge of the model's lock region for A and B, where its
rate-form β was 0.17, and the searched and tracked code stayed 0.06 to 0.17 % short of what the
injection holds, so the case timed out to quarter_failed. With the series fitted so that its
rate form lies on the measured points, and the aimed pulses placed as above, the same bench
gave a decision instant of 6.49 ps and β 0.464, and every case passed.

## Power window opened before the fallback lock had settled
The first power run averaged over reference cycles 2 to 11. Every cycle held 10 output edges,
but the output edge still moved by 7 to 12 ps a cycle against the reference, which reads as
-1,765 ppm over the window. The tracking logic drives fine code 512 until its reset synchroniser
loads the searched code (433) two reference edges in, so the ring runs about 1 % fast before the
first pulses and meets them about 40 ps from the point where the injection holds it, and the
fallback injection at 10 closes that error by only about a third a cycle. The window now opens
after ten cycles, where the edge moves by at most 0.22 ps a cycle (-36 ppm over the window).
The power figures moved by less than 0.1 % between the two windows.

## Logic flow constraints
The first constraints left the clock mux acknowledge (out_stopped) as a full false path into its
synchroniser, and check_setup then listed the synchroniser's first register as an unconstrained
endpoint, which the flow_unconstrained row counts. The acknowledge is now bounded to that
register by one div_clk period with no hold check, as the other crossings are. In the same draft
the status outputs had a 1000 ps output delay on ref while ref_lost, which leaves on div_clk,
was bounded by one div_clk period (985 ps), so its required time was negative before any logic.
The status outputs now have a 500 ps budget.

## Random jitter in fallback set by the bias noise
The first noise budget (model/noise.py) at typical estimated 3.77 ps rms in fallback against 3.0 ps and 3.80 ps in quarter mode, with the DAC and bias term at 3.74 ps against a budgeted 0.5 ps. The bias devices give 3.73 ps of it: vbp carries no decoupling, so the beta multiplier's noise reaches vring through the DAC's base device and upper units at their width ratio, white to well above the 30 MHz corner of the injection's high-pass. An earlier version of the budget read the DAC and bias noise at the carrier frequency, where vbp's own roll-off has already cut it, and gave 1.45 ps. The noise near DC is now read at each offset. The bias now runs its branches at twice the current at the same vbp, which gave 2.57 ps in fallback (doc/attempts/jitter_fallback.md). Eight times the current gave 1.37 ps but cost the fast corner's model agreement and the slow corner's quarter slope. A decoupling capacitor on vbp, with the start-up that it needs, is the larger repair and belongs with the supply-insensitive feed.

## Rate-form fit that crawled on a dense grid
With the bias branch at three and four times its current, the model bench at tt stopped with
"the rate-form fit did not settle" on the A-and-B series. That series is fitted on 48 points
without a curvature penalty, and the pulse averages its highest harmonics away, so they are
barely fixed and the damped Gauss-Newton steps crawled (each rejected once, then taken at
1e-4 damping, lowering the cost by 1 to 3 %) with the largest shift already within 0.1 ps of
its point. The fit now ends once every rate-form shift lies within 3e-4 cycles (0.1 ps at
3 GHz) of its point, and the failing case is a test (tests/test_spur.py).

## Cold start on the product windows ran out of cycles
With the doubled bias branch the logic bench's slow_ring case failed with no release. Its band
search moved once in the bracket check (band 16 to 20 to 17), which adds two 256-cycle counts,
and the last 4096-cycle fine count ended at cycle 12,499, so the 1,024-cycle lock window could
not close before the run's 13,700 cycles. The case now runs 15,500 cycles, room for three band
moves, and its checks are unchanged.

## Sign-off ran past the flow's time-out on a slower machine
On an 8-core Xeon at 2.0 GHz the logic's flow on one thread had not routed after the bench's
default 30 minutes while the spec benches shared the machine, so every flow row and the power
goal ended in errors, and the wrong-port clock fault could catch nothing. Detailed routing alone
took about 20 processor-minutes there. The flow now runs on two threads with a time-out of 90
minutes, and the clock fault is aimed at the constraint check of the synthesised logic, which
takes about a minute.

## Reference spur of both pairs fired on every quarter pulse
In quarter mode the pulse shorted A and B together on every reference edge. One of them is at
its crossing and the other at its peak, and the pair at its peak is squashed by its short, so
every pulse retarded the ring whatever its phase error. The tracked code then held the free ring
fast by a static pull of 0.43 to 0.64 % at tt (loop bench, both ends of the decision bracket),
and each pulse took back the phase gained since the last, a sawtooth whose first sideband is
20·log10(p·N/4). On clk_out of the loop bench's transistor run started in lock this was -28.4
dBc at 400 MHz at tt and -29.2 dBc at ff against the specification's -30 dBc. The spur bench
sampled the model's phase once a reference cycle and could not see that offset, so the spur row
passed. Once the crossing prediction holds, each pulse now goes to the one pair whose crossing
it meets, both pairs fire only during capture and after a broken prediction, and the spur is
measured at every output edge, in the model and on the transistor lock run.

## Phase response of A alone at 29/4 aimed from five coarse pulses
The first loop bench run with the routing measured A alone at 29/4 with the two runs that serve
A and B together. A alone meets a crossing every half cycle, so the five coarse pulses lie 69 ps
apart, the aimed pulses landed up to 11.8 ps from their targets, and the decision bracket came
out 25 ps wide at tt, with β 0.017 at its early end. A third run now places five pulses inside
the bracket of the first two (0.08 to 1.21 ps at tt).

## Mux chain time step at ff
With the pulses routed to one pair a cycle, the clean clone's mux chain at ff_0p735v_m40c stopped
at 15.4 ns with "Timestep too small" on the reference source's branch, at the 3 ps ceiling and
again at 1.5 ps. Copies of the same deck collapsed at 1 ps as well and went past that edge at
2 ps, and at 3 ps with four times the node shunt. A collapsed run is now run again at two thirds
of its ceiling, at most twice (3, 2 and 1.33 ps), and the shunt is unchanged.

## Ring feed that follows the supply and carries the bias noise
The clean clone of commit 5148c3d gave a supply sensitivity of
0.652, 0.955 and 1.504 %/% at tt, ss and ff against quarter lock ranges of 0.704, 0.604 and
0.584 %, so a 1 % supply step in quarter lock ends in the lost-lock exit at ss and ff, and the
bias devices gave 2.50 ps of the 2.57 ps fallback jitter estimate. Three causes set the
sensitivity: the start-up's leak out of vbp at ff, Nn2 without drain headroom at ss, and the
DAC base's output conductance, which sees vdd - vring grow with the supply. The noise came
from vbp, which the DAC's base and upper units mirrored with no filter between them.
The noise half is fixed. Every gate of the DAC now sits on vbpf, which holds vbp through
1 MΩ and 2 pF to vdd, and the control logic waits 16,384 reference cycles after reset before
its first search while the filter charges (24 µs at ss on the feed bench). The bias devices now
give 0.03 ps and the DAC's own devices 0.28 ps of the estimate. The supply half is not fixed,
because attempt 3's bias changes the ring current and so every corner's codes (Supply
sensitivity of the ring, sections Attempt 3 and Attempt 4).

## Gate filter that charged for the whole of every bench
A 2 µs filter on the DAC's gates would leave the ring without current for the whole of every
transistor run, since each starts from a supply ramp. A settling switch across the filter's
resistor was tried on stand-alone decks and was too slow at ss, where vbp can pull the gate
line down only through a few microamperes. The benches now hold the filter at vbp through an
ideal copy for their first 3 ns and then let go, which is the state that the sequencer's wait
leaves. The feed bench runs the real charge for 45 µs without the ring.
The first copy had 100 Ω. Across the 100 ps ramp it left the gates a few millivolts high for
about 2 ns, and the loop bench's short free runs at ss read the ring 1.4 % slow (2.8411 against
2.8814 GHz at band 9, fine 451). With 10 Ω both free runs agree with the unfiltered circuit
within 0.01 %. The start-up deck keeps 100 Ω, since its ramp takes 1 ns and 10 Ω doubled its
run time.
The feed deck's time step collapsed in the bias 0.5 ns into the ramp with a 20 ns ceiling,
while the same deck ran from a supply that was up at once. A breakpoint every 0.1 ns of the
ramp lets it through.

## Gate filter size
With the 2 pF filter, the loop bench at tt first gave a quarter beta of 0.491 at the late end of
its decision bracket, against 0.530 for the unfiltered feed. Copies with 20 fF, 200 fF (10 MΩ),
500 fF (4 MΩ) and 2 pF with 300 Ω in series gave 0.546, 0.534, 0.524 and 0.522 there. The
responses lie on one curve: taken to a crossing of +3.03 ps along their own slope, the
unfiltered feed, 2 pF, 200 fF and 500 fF give -1.55, -1.55, -1.54 and -1.55 ps of shift. The
spread came from where each bracket happened to end, from -0.9 to +2.1 ps at best and -1.9 to
+3.4 ps at worst, on a response whose slope falls from 0.56 to 0.45 across it. The bench ran
one aimed run inside a bracket wider than 6 ps, which left 5.3 ps at tt. It now runs up to two
while the bracket is wider than the pulses' landing accuracy of about 3 ps, and the same
circuit at tt then gives 0.567 and 0.531 at the two ends of a bracket from -1.39 to +1.61 ps. The smaller capacitors failed elsewhere. At 200 fF the loop
bench at ss sampled nothing between +5.6 and +51.9 ps, so its lock region ended at the decision
(margin 0 ps, range 0.38 %). At 500 fF the model bench's kicks into vring were no longer linear
(a double kick gave 1.153 of twice a single one), since each kick now moves the gate line and
stays for microseconds. With 300 Ω in series the model bench's fit of A and B did not settle.
The filter keeps 2 pF. The empty stretch at 200 fF was the aimed run's placement, mended later
(Fallback lock lost at ss with the gate filter), so that failure does not speak against the
smaller capacitor.

## Gate leakage across the filter resistor
The DAC's gates leak through the kit's gate current model, so vbpf settles 74 to 165 µV above
vbp (feed bench at ff and ss). A millivolt on the gates moves the ring by 0.22 to 0.43 % (a
stand-alone ring deck at each corner, not a project bench), so the drop is worth less than
0.04 % of the frequency. It is static and the band and fine search take it up. In a bench that
starts with the filter held at vbp the gates then drift by less than 0.1 mV a microsecond,
under 0.01 % of the frequency over the longest transistor run (118 ns).

## Fallback lock lost at ss with the gate filter
The first clean clone with the gate filter lost the fallback ratio at ss. The model bench's
phase response of A alone ended its lock region at +3.5 ps, before the decision instant at
+5.8 ps, so the model never locked (4,888 ppm). The fallback lock bench missed by 6,690 ppm, and
the spur bench stopped because the decisions of its quarter run never flipped. At ff the model's
search landed 0.199 % outside the lock range.
The filter itself was not the cause. The model bench's characterisation at ss, run once with and
once without the filter, gave free-running periods of 312.646 and 312.629 ps and coarse
responses on one curve (-4.67 ps of shift at -4.84 ps with the filter, -6.05 ps at -8.08 ps
without). What differed was where the pulses landed, because the filtered ring leaves its .ic
state at another pace, and that uncovered three bench weaknesses:
- The aimed run judged a gap to be on the rising branch by its middle, within a fixed margin of
  the highest and lowest coarse points. The highest sat at +5.4 ps and the next at +49.2 ps, so
  the branch's peak near +19 ps was never measured. The branch now reaches out to the coarse
  points beside its lowest and highest ones, and the same run then measured the lock region to
  +33.3 ps.
- The fallback lock bench fitted its model to the five coarse pulses alone, which left the same
  gap, and the fit held the ring with a beta of 0.04. It now takes the model bench's two runs
  (153 s of characterisation at ss, against 86 s for the coarse run).
- The spur bench aims its quarter run from stored data, and at ss the first pulse landed 40.6 ps
  from its aim. That corner's first crossing now comes from this bench's own run, and a run whose
  decisions never flip is aimed once more from where its first pulse landed.
At ff the model bench's codes (band 25, fine 483) had run 1.5 % slow since the bias branch was
doubled, and its search landed in band 24, outside the characterised band. There the band line
from bands 25 and 29 put the ring 0.18 % fast, because the capbank's bit 0 is worth 6.75 ps at
fine 483 against 7.30 ps a band from 25 to 29. The bench now starts from band 24, fine 430,
where its search landed in the clean clone of commit c4b0341.
The first guess, that the 2 pF line keeps the charge that each pulse couples from vring through
the DAC's gate-drain capacitance, was wrong, and no cascode or follower was added.

## Cold start that ended before its second lock window
With the fast corner's model codes at band 24, one of the model bench's cold starts at ff
(ring phase 0.5) locked at -1.6 ppm, and its lock detector still had not asserted when the run
ended at 3,700 cycles. A replay of that run's snapshots and divider edges through the control
logic in iverilog showed why. The first snapshots after injection decode as crossing 1, so
the first window starts on them, and the crossing then moves to 0 while the ring is pulled in.
The invalid snapshot and the broken prediction on the way are two misses, which clear that
window, and the next one holds at cycle 3,800. The logic works as designed, since a capture
that moves the crossing costs one window. The cold starts now run 4,000 cycles.

## Quarter-failure case that read one crossing of A
The logic bench's quarter_failure case stops quarter lock by making some snapshots unreadable,
and first held the samplers of pairs 2 and 4 high, which left crossing 2 alone readable. With
the tt table of the two-run phase response, the fallback relock after the quarter failure
captured at crossing 0, so no snapshot decoded and the lock detector never held (0 releases,
15 failed checks in the clean clone of commit df8618b). Sampler 2 now reads pair 4. The two
agree at both crossings of A and differ at both of B, so the quarter attempt still fails and
the fallback relocks at either crossing of A.

## Searched code at the slow end of the fallback lock range
The fine search aims the free-running ring at the target, but injection on A holds it over a
range of free-running offsets that is not centred there, because the decision instant sits off
the null of the phase response (the pull). In a run of the whole sign-off with glibc's FMA and
AVX2 paths turned off (GLIBC_TUNABLES, to move the last bits of libm and see which figures
move), the model bench at ss measured a lock range of -0.040 to +0.403 % and a searched code at
+0.014 %, so model_search_lands kept 0.054 % against 0.147 % in the clean clone of commit
d64e2a6. A search a few LSB lower would have started injection outside the range. The
sequencer now loads the searched code plus 13 LSB (about the pull at typical, 0.17 %) before it
turns injection on, and still records the pull from the searched code, so the held code of a
reference loss does not move. With it the model bench at ss gave a margin of 0.220 % (`signoff
sim` of the model bench at ss on the schematic). The logic bench's quarter-failure case read
the searched codes as the codes on entry to injection, and now takes the offset off them.
With the offset its run at tt from ring phase 0.3 held the right code (578) but could no longer
show which pull the sequencer used, because the fallback and quarter searches ended on the same
fine code (578 in bands 16 and 15). That run stays in the logic bench and prints that it cannot
tell the pulls apart, and a second run from ring phase 0.05, whose quarter search ends at 318,
must tell them apart. Runs of the case alone from phases 0.05, 0.55 and 0.8 on the same table
gave quarter search codes of 318, 594 and 574, and held the right code in each.

## Quarter handover that fired B alone into the fallback lock
A cold start to a quarter ratio locks its fallback ratio first. On the edge where the sequencer
set the quarter ratio, injection and tracking stayed on for one more cycle, and the tracker
routed that pulse by a prediction made at the fallback ratio. At 29/4 it went to pair B alone,
into a ring locked at 28/4 with B at its peak (the control testbench saw it on every quarter
cold start, on both pairs where CONTROL bit 4 was set). The sequencer now clears injection,
tracking and the lock detector on the edge that changes the ratio, and the control testbench
counts every pulse from the fallback lock to the end of the stop that follows, which must be
none.
Without the stray pulse the ring met the quarter search at another phase, and the logic bench's
quarter_failure case then routed one pulse to B alone (cycle 3644 at tt). Its samplers 2 and 4
were offset by 0.7 of the swing to stop every quarter snapshot sequence from agreeing, but an
offset inside the swing leaves the edge of each B window readable, and a ring still meeting its
crossings early there decoded crossings 2, 3 and 0 in a row, which the routing rule answers with
one pair. The two samplers are now offset by 1.2 of the swing below zero, so both always read
high, a ring that follows 29/4 decodes at most one snapshot in four, and the case checks what its
description says. The same case passed with the earlier sequencer and both offsets.

## Unary DAC's first cut over its jump and step limits
The first cut of spice/fine_dac_unary.sp had 27 coarse cells of a 2-stack of one-fin lvt devices
on vbpf and 96 tracking cells of one 16-fin sram device on a weak-inversion mirror (279 devices),
and it missed the re-centre jump at every corner (1.16, 0.75 and 1.55 of its limit at tt, ss and
ff) and the largest step at tt and ff (dac bench on the schematic, `signoff sim` at each corner,
commit 736d1bd). A coarse cell alone carried 7 % sigma at 0.44 % of f, which is 0.09 % of f at
3 sigma against 0.06 % allowed at tt, and the coarse and tracking segments hung from different
gates, so the tracking chain's own 10 to 17 % error entered the jump as well. The coarse cells
now sit on the tracking segment's gate as 32 tracking sources side by side (one 1,280-fin sram
device and a switch), so the chain's error is common to both segments and cancels in the jump,
and both segments take their gate through a 1 MOhm and 1 pF filter. The tracking sources have 40
fins. The bias's own mismatch still scales the whole DAC by 10 to 17 % sigma, which is most of
what the step figures lose, and at ff the jump is still 0.347 of its limit against 0.3333.

## Unary DAC port order and DC sweep
ngspice 45 reads the tokens of a subcircuit call past the hundredth as parameters, so a vdd port
at the end of the DAC's 120 ports became the parameter vdd and the DAC had no supply. The
supplies now come first. An op for each code state began with gmin stepping and took 0.35 s, so
the dac bench drives the code lines from one index and runs a DC sweep of it, about 11 ms a
point.

## Start-up kick faster than the transient at ff
With the supply-insensitive bias (four-fin start-up transistor Nst), the feed bench's transient
at ff failed 0.76 ns into its supply ramp (time step too small at xbias.pa, `signoff sim` of the
feed bench at ff on commit e1e1290). Once the three start-up pull-ups let kick rise, Nst pulled
vbp from 0.44 V to 0.10 V in about 30 ps, and pa, the node between the two stacked pmos of the
first branch, jumped by 0.4 V. A 10 ps step ceiling let the deck through, while 20 ps to 20 ns
did not, so the edge and not the circuit's end state was at fault. Nst is now one fin. The kick
is slower, the bias still settles about 0.2 ns after the ramp at every corner, and the feed bench
passes at ff with a 20 ns ceiling (feed_settle 12.2 µs).

## Loop start aimed one edge before the first pulse
The loop bench's transistor run at ss did not settle within its 21 cycles on the new feed (the
pattern moved by -5.08 ps at cycle 17 against 1.48 ps allowed, `signoff sim` of the loop bench
at ss on commit 69bef1b), as attempt 3 of the supply sensitivity had done (Supply sensitivity of
the ring, section Attempt 4). The tracking RTL holds the fine code at mid-scale until the first
reference edge that injects, while the run aimed its start at the strobe of the edge before
that one. At the new ss code (fine 565) mid-scale runs the ring 0.7 % slow (a period of 347.2
against 344.8 ps in the align run), so the first pulse met the ring about 17 ps late of its aim.
The pulses of both pairs, which fire until the crossing prediction holds and retard the ring by
their pull of -0.45 % at that code, then carried the crossing past the decoding pairs' table. Four
snapshots in a row were invalid, the routing of one pair a pulse began at cycle 11 instead of
cycle 4, and with a β of 0.37 the ring was still moving at cycle 17. At tt mid-scale runs the
ring 0.7 % fast, so the same error started it early, where the capture's retard brought it back,
and the run settled (0.43 ps). The previous feed's ss code (fine 499) lay 13 LSB from mid-scale.
The align run now runs two reference cycles and aims the strobe of the first injected edge.

## DAC bench operating points at ff on the new bias
With the supply-insensitive bias the dac bench failed at ff. Its first DC point went through
gmin and source stepping for each seed, 6 of the 30 seeds then failed their operating point
(trouble at xbias.pa, the node between the first branch's stacked pmos), and the re-centre
edge's transient could not find its operating point from any start tried (`signoff sim` of the
dac bench at ff on commits 4472286 and 74c0ef7). The bias alone converges at once at ff. The
bench now solves the bias alone first and hands its node voltages to every DAC deck as a
nodeset, which only guides Newton. With it the nominal circuit and the failing seeds converged
at ff in 28 s of ngspice, and the nominal steps agree with the run without it within 0.03 nA.

## Preset at 8 that locked after the short gap at ff
In a `signoff sim` run of the logic bench at ff on commit 0e4ac4f, the short_gap case (a preset
at 8 on window_shift 2, with five reference edges missing from cycle 500) was not locked at
cycle 499, and the bench then started none of the four cases after it. The case started the
ring at a fixed phase of 0.2 at time zero, so the crossing that its first pulse met depended on
the table measured at the corner. With that commit's ff table the first gated decision came at
ring phase 0.836, past B's falling crossing. A then pulled the ring to its own falling crossing
over about ten cycles, and the decoded crossing moved from 3 to 2 at cycle 23. That snapshot
broke the prediction after the lock detector's first 256-cycle window had started, so the
window could not hold, and the next window took in the gap. The logic works as designed,
because a capture that moves the crossing costs one window. The case now aims its first pulse at
ring phase 0.06, just after A's rising crossing, as the capture cases do, and checks that
injection began at crossing 0. The bench also runs every case after a failed one now, and it
passed at tt, ss and ff on commit ce8d462.

## Feed step deck at ff on the new bias
The logic bench's feed step deck (bias and DAC from a supply ramp) stalled at ff on the
supply-insensitive bias with a time step too small at 0.77 ns (xbias.pa), so no case was
judged there. The deck now takes the fast corner's node shunt that the bench's free runs and
phase responses already use (3e-17 F on every node).

## Sign-off cut by time-outs without patience
The clean clone of commit 67c66f7 ended SIGNOFF FAIL after 69 minutes 45 seconds on an 8-core
AMD EPYC whose reference run took 24.5 s that night (13.2 s on the day the idle EPYC was
recorded). Bands, loop, spur and holdover at tt, the dac bench and the mux bench at ff ran past
their time-outs. The records of this project took every time-out as minutes times a patience of
3, but the configuration never set patience, so each bench had its minutes alone. The
configuration now sets patience = 3, and bands, holdover and spur, whose runs passed 10 minutes
that night, have 15.
