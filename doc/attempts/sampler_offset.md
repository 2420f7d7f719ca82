# Sampler offset

The sampler is a StrongARM latch with a PMOS input pair, because the ring crosses at a common mode of
0.15 to 0.35 V. The product's sampler has a two-fin input pair on the ring nodes. Attempts 4 to
7 put it behind a static PMOS preamplifier, so that the ring pair drives only the
preamplifier's gates, and are not in the product (see Open at the slow corner). The sampler's offset must be no more than 20 mV at every
corner. It is also required to resolve 1 mV at every common mode in that range, with a 10 mV
decision delay under 90 ps at ss_0p665v_125c, and a strobe must move the ring's next crossing by
at most 1 ps (see Kickback below).

The figures below come from the schematic sampler testbench. It gives every device a random
threshold shift with 30 fixed seeds and finds each sampler's flip point with a binary search.
During these attempts the draws came from ngspice's own generator inside the deck. signoff does
not accept a seed set inside a deck, so the search now runs as the sampler_mismatch command bench
(`benches/bench.py sampler_offset`), which draws each sampler's shifts from NumPy with seeds 1 to
30. Those draws differ from the ones of attempts 1 to 3, and the attempt 3 design gives 16.1 mV at
ss_0p665v_125c there. The offset figure is the larger of 3 sigma and the worst offset seen.
Because the seeds are fixed, you can compare attempts 1 and 2 directly. Attempt 3 changed the
device list and so every draw. A sample of 30 still leaves each figure uncertain by roughly 13 %,
so aim for some margin below the limit.

| attempt | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| 1 | 46.0 mV | 48.8 mV | 46.4 mV |
| 2 | 16.2 mV | 21.1 mV | 15.5 mV |
| 3 | 13.9 mV | 16.9 mV | 13.5 mV |
| 4 | | 16.6 mV | |
| 5 | 12.3 mV | 14.3 mV | 12.1 mV |
| 6 | 12.6 mV | 14.6 mV | 12.2 mV |

Attempts 4 to 6 were run on the sampler_mismatch bench with the NumPy draws, so they compare
with each other but not with attempts 1 to 3.

## Attempt 1

The input pair was nfin=2 to keep the load on the ring nodes small. An input device with two fins
has a threshold sigma of about 11 mV, so the pair alone accounts for most of the 46 to 49 mV
offset. The ring nodes already carry tens of femtofarads, so a larger input load costs little.

## Attempt 2

The input pair was widened to nfin=16 and the latch PMOS became slvt, with nfin=8. The reset
devices on the input pair's drains were removed, because clearing those nodes to ground made the
latch PMOS offset about 40 % larger. This attempt met the limit at tt and ff but gave 21.1 mV at
ss. A sensitivity run showed why. The latch PMOS contributes 0.34 of its threshold shift to the
input-referred offset at tt and about 0.6 at ss, against 1.0 for the input pair.

## Attempt 3

Each input device is now two nfin=16 devices in series. The kit's gate length is fixed, so this
is how a longer channel is made. The mismatch of the pair falls by about the square root of two,
and the input load on each ring node rises to about 0.7 fF. On its own this gave 14.8 mV at tt
and 18.0 mV at ss, which met the limit with too little margin.

To reduce the latch PMOS share, the following variants were tried at ss on top of the series
input pair.

| latch PMOS or tail change | offset at ss | result |
|---|---|---|
| latch PMOS as two nfin=8 in series | 22.2 mV | worse, and 1 mV failed at a common mode of 0.15 V |
| latch PMOS nfin=16 | 19.2 mV | worse |
| tail nfin=6 | 17.5 mV | better |
| tail nfin=6, latch PMOS nfin=6 | 17.9 mV | no gain |
| tail nfin=4 | 16.9 mV | kept |

A weaker tail runs the input pair at a higher gm/Id. This raises its gain ahead of the latch, so
the latch PMOS refers to the input as a smaller shift. Neither a series latch PMOS nor a
wider or narrower one helped.

The kept design has a series input pair and a tail of nfin=4 and is otherwise unchanged. Its
figures are listed below.

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| offset, 3 sigma | 13.9 mV | 16.9 mV | 13.5 mV |
| worst offset of 30 | 11.4 mV | 15.6 mV | 10.6 mV |
| 10 mV delay, worst common mode | 51.1 ps | 69.7 ps | 37.5 ps |
| 1 mV delay, worst common mode | 57.6 ps | 80.3 ps | 41.9 ps |
| 1 mV resolved at 0.15, 0.25 and 0.35 V | yes | yes | yes |

The node between the two series devices floats on leakage while the tail is off. At
ff_0p735v_m40c the operating point then failed to converge, so the testbench shunts every node to
ground with 10 GΩ (`.options rshunt=1e10`). This draws under 0.1 nA and left the ss figures unchanged.

## After attempt 3

The attempt 3 sampler met the offset limit on its own bench, but in the whole transistor loop its
kickback lengthened the ring periods after every strobe by 30 to 40 ps in all, and the loop did not
lock (see the design failures). The input pair therefore went back to two fins, with the
attempt 3 latch, which gives 48.8 mV at tt_0p70v_25c and 51.0 mV at ss_0p665v_125c on the
sampler_mismatch bench, misses 1 mV resolution at ss and fails its time step at ff. The offset
limit is not out of reach as such. It needs a sampler whose input is isolated from the latch
(an input stage or clocked isolation), so that a large input pair does not kick the ring, and
that is the next attempt.

## Attempt 4

A preamplifier was added in front of the StrongARM inside the sampler block. It is a PMOS pair
with a two-fin lvt tail whose gate is tied to vss, loaded by two 8 kΩ resistors to vss. Each
input is two 16-fin slvt devices in series, as in attempt 3, so the preamplifier's own pair gives
about 3.8 mV sigma. Nothing in the preamplifier switches, so the ring sees a fixed gate load and
the StrongARM's kickback stops at the preamplifier outputs. Behind it the StrongARM input pair
became two 8-fin devices in series, with a two-fin tail.

The preamplifier delays the input by about its output time constant, and the first version
moved the decision instant 8 ps earlier at tt_0p70v_25c. The StrongARM's strobe inverter got a
one-fin pull-down, which slows the tail turn-on, and the two-fin tail moved the decision instant
back to within 1 ps of the two-fin sampler's at tt and ff and 4 ps earlier at ss. These decision
instants were read from a scratch deck outside the benches (ramps through 200 Ω crossing at set
times around a strobe from a kit x2 inverter), which compares designs but is no bench figure.

At ss_0p665v_125c the offset came out at 16.6 mV (sampler_mismatch, 21 December 2026), met but
with less margin than the 13 % uncertainty of 30 seeds asks for. The gain of about 2 at ss
divided the StrongARM's offset too little, and the latch still gave 4 mV of the 5.5 mV sigma.

## Attempt 5

The load resistors went from 8 kΩ to 12 kΩ. This raises the gain to 2.4 at ss, 3.5 at tt and 4.4
at ff with the input at 0.25 V, and the preamplifier draws 28, 42 and 62 µA at those corners.
The output pole moves later, so the strobe inverter's pull-down went back to two fins to keep the
decision instant where it was (1 ps later at tt, 3 ps later at ff and 5 ps earlier at ss than the
two-fin sampler, on the same scratch deck with the input at 0.25 V).

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| offset, larger of 3 sigma and worst of 30 | 12.3 mV | 14.3 mV | 12.1 mV |
| worst offset of 30 | 9.9 mV | 11.1 mV | 9.1 mV |
| 10 mV delay, worst common mode | 64.1 ps | 81.4 ps | 57.9 ps |
| 1 mV delay, worst common mode | 73.1 ps | 96.9 ps | 64.6 ps |
| 1 mV resolved at 0.15, 0.25 and 0.35 V | yes | yes | yes |

The offsets come from the sampler_mismatch bench and the delays and resolution from the sampler
bench, on the schematic, run on 21 December 2026. The larger input gates lower the free-running
ring by 3.6 % at tt_0p70v_25c (band 14, fine 295) against the two-fin sampler, so the loop's
preset codes were searched again with the codes bench at tt and ss.

Every block row was met, but the loop bench at tt_0p70v_25c placed the decision instant between
+5.2 and +13.7 ps after the pulse centre (+9.5 ps, against -2.3 ps with the two-fin sampler).
That leaves 5.2 ps to the late edge of the lock region, against the 8 ps that decision_margin
asks for, and a quarter β of 0.41. The ring crosses at a common mode of 0.17 V, not the 0.25 V of
the scratch deck, and there the preamplifier's outputs sit near 0.30 V at tt and 0.36 V at ff.
The StrongARM's PMOS inputs then have little gate drive and decide late. The scratch deck with
its input at 0.17 V showed the same move (6.9 ps later than the two-fin sampler at tt), and from
then on the decision instants below come from it at 0.17 V. The slow corner's loop run placed the
decision at -2.1 ps with 23.5 ps of margin and was stopped once the design changed.

## Attempt 6

The preamplifier's tail went down to one fin and its loads up to 16 kΩ. At the ring's common mode
of 0.17 V it draws 27 µA at tt, 18 µA at ss and 41 µA at ff, its outputs sit at 0.22, 0.17 and
0.26 V, and its gain is 3.4, 2.2 and 4.5. On the scratch deck at 0.17 V the decision instant came
1.2 ps earlier than the two-fin sampler's at tt, 6.8 ps earlier at ss and 2.7 ps later at ff.

The offset at ss_0p665v_125c was 14.6 mV, the sampler resolved 1 mV there with a worst 10 mV
delay of 77.6 ps, and the kick was 0.20 ps at tt and 0.21 ps at ss (sampler_mismatch, sampler and
kick benches, 21 December 2026). The loop bench met every row at tt_0p70v_25c: decision instant
-5.6 ps after the pulse centre with 17.5 ps of margin, quarter β 0.60, lock range 0.68 %, pull
-0.45 %, count error 0, correction of the right sign and 14.8 % between model and transistors.
The model bench at tt met model_lock_fallback (1.1 ppm) and its wander (0.71 ps), and the drift run
with the six seeded offsets gave 0.75 ps of wander.

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| offset, larger of 3 sigma and worst of 30 | 12.6 mV | 14.6 mV | 12.2 mV |
| worst offset of 30 | 9.6 mV | 10.9 mV | 8.9 mV |
| 10 mV delay, worst common mode | 55.7 ps | 77.6 ps | 43.7 ps |
| 1 mV delay, worst common mode | 63.9 ps | 91.7 ps | 49.6 ps |
| 1 mV resolved at 0.15, 0.25 and 0.35 V | yes | yes | yes |

At ss_0p665v_125c the loop bench placed the decision instant at -6.9 ps, 8 ps earlier than the
two-fin sampler's +1.2 ps, with 13.5 ps of margin, but the transistor run's correction after the
20 ps reference step had the wrong sign and the step response differed from the model's by 118 %.
The edge fell 40 ps on the first cycle and then repeated a four-cycle pattern of about 17 ps. The
step carries the crossing to about -27 ps, beyond the early edge of the slow corner's lock region
(-20.4 ps), where the quarter β is 0.41 at the decision instant. That is the likely cause, because the
two-fin sampler's later decision left the stepped crossing inside the region.

## Attempt 7

The strobe inverter's pull-down became one rvt fin, which moved the decision instant about
4.5 ps later at tt and at ss on the scratch deck, toward the middle of the lock region at both
corners. Nothing else changed, so no offset or kick run was made. The sampler bench resolved 1 mV
at every corner, with a worst 10 mV delay of 83.2 ps at ss.

The loop bench (21 December 2026) placed the decision instant at +0.5 ps at tt (16.2 ps of
margin, β 0.57) and -0.8 ps at ss (19.5 ps of margin, β 0.49). At tt the count and the sign of
the correction were right, but the model missed the transistors' step response by 20.8 %, just
over the 20 % allowed. At ss the first decisions after the step read early as they should, but
the edge moved +5 ps instead of following the step and then ran a four-cycle sawtooth of about
22 ps, so the correction sign and the model agreement (157 %) were missed again. A later decision
therefore did not cure the slow corner, and the attempt 6 netlist was restored for the runs
below.

## Open at the slow corner

With attempts 6 and 7 the transistor run started in lock at ss_0p665v_125c does not follow the
20 ps step, while with the two-fin sampler it did. The product therefore keeps the two-fin
sampler, whose loop meets every row that it met before, and the offset row stays open. The
resolution row is met since the latch was buffered (see Resolution with a buffered latch). Two
causes of the slow corner's step response remain open, and a loop run at ss separates them. The
preset codes at ss moved from band 9 to band 8 with the heavier ring, so the lock run now starts
in another band, and the preamplifier's delay changes how the deciding
sampler reads a pair that the pulse is shorting. Run the loop bench at ss once with the two-fin
sampler at band 8 (fine 394) and once with the kept sampler at band 9 near fine 690.

## Resolution with a buffered latch

The two-fin sampler with its NOR set-reset latch on decn and decp repeated its last decision for a
1 mV input at ss_0p665v_125c. The sampler bench at commit 9ee7743 counted eight errors there, all
on a ±1 mV sampler at common modes of 0.15 and 0.25 V, and the same happened at two crossings.
The cause is described under Sampler latch repeating its last answer in the design failures. Each
StrongARM output now drives one inverter of two p fins and one n fin, and a NAND set-reset latch
behind the two inverters holds q while both inverted outputs are high, so the held state loads
neither output. The input pair, the tail, the strobe inverter, the ports and the polarity of q
are as before.

A scratch deck built from the slow corner's sampler bench deck read the internal nodes of the
+1 mV sampler. With the NOR latch, at the strobes that failed, both outputs rose together to
0.34 V and qb fell from 0.665 to 0.50 V. With the buffered latch both outputs rise together to
0.31 to 0.34 V, the inverters switch at 0.358 V at ss (0.355 to 0.373 V at the corners, from a DC
sweep), and the losing side's inverter output stays above 0.58 V. These figures compare the two
latches but are no bench figures.

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| 1 mV resolved at 0.15, 0.25 and 0.35 V, NOR latch | yes | no, 8 errors | yes |
| 1 mV resolved at 0.15, 0.25 and 0.35 V, buffered latch | yes | yes | yes |
| 10 mV delay at 0.15, 0.25 and 0.35 V, NOR latch | 46.6, 51.9, 67.6 ps | 67.2, 74.2, 95.0 ps | 34.5, 38.0, 48.8 ps |
| 10 mV delay at 0.15, 0.25 and 0.35 V, buffered latch | 51.8, 56.5, 72.4 ps | 74.9, 82.2, 104.8 ps | 38.3, 41.4, 51.7 ps |
| 1 mV delay at 0.15, 0.25 and 0.35 V, NOR latch | 58.6, 65.3, 84.4 ps | failed at 0.15 and 0.25 V, 133.6 ps at 0.35 V | 41.0, 45.4, 58.3 ps |
| 1 mV delay at 0.15, 0.25 and 0.35 V, buffered latch | 59.5, 65.0, 83.7 ps | 87.9, 97.0, 125.0 ps | 43.6, 47.0, 58.8 ps |
| offset, larger of 3 sigma and worst of 30, buffered latch | 48.2 mV | 50.0 mV | 48.0 mV |
| worst offset of 30, buffered latch | 43.9 mV | 43.4 mV | 43.9 mV |
| strobe kick, buffered latch | 0.56 ps | 0.39 ps | 0.36 ps |

The 10 mV delay at 0.25 V (sampler_delay_ps) stays under the 90 ps asked for at ss, while at
0.35 V it is 104.8 ps, against 95.0 ps with the NOR latch. The offset stays open. The new devices
change the order of the seeded draws, so these offsets do not compare draw by draw with the
48.8, 50.9 and 48.5 mV of the NOR latch.

At the four crossings the sampler bench resolved 1 mV with no error.

| crossing | conditions | resolved | worst 10 mV delay | worst 1 mV delay |
|---|---|---|---|---|
| slow_cold | ss_0p665v_125c at -40 °C | yes | 98.1 ps | 110.3 ps |
| fast_hot_low | ff_0p735v_m40c at 125 °C and 0.665 V | yes | 76.7 ps | 91.9 ps |
| slow_fast_passives | ss_0p665v_125c, rscale and cscale 0.8 | yes | 104.8 ps | 125.0 ps |
| fast_slow_passives | ff_0p735v_m40c, rscale and cscale 1.2 | yes | 51.8 ps | 58.9 ps |

The loop bench gave the same decision margins as with the NOR latch (21.8, 21.5 and 15.5 ps),
and every loop and model row came within a few hundredths of the product's figures, except the
model's agreement at ss and ff and the frequency error of the slow corner's settling run, which
moved but stay inside their limits.

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | limit |
|---|---|---|---|---|
| decision instant after the pulse centre | +2.05 ps | +1.34 ps | -3.20 ps | |
| decision margin | 21.8 ps | 21.5 ps | 15.5 ps | at least 8 ps |
| quarter β at the decision instant | 0.572 | 0.489 | 0.653 | 0.5 to 0.9 |
| quarter lock range | 0.73 % | 0.59 % | 0.69 % | at least 0.4 % |
| injection pull | -0.38 % | -0.30 % | -0.47 % | within ±1 % |
| output count error in lock | 0 | 0 | 0 | 0 |
| correction after the 20 ps step | right sign | right sign | right sign | right sign |
| model against transistors (model_agreement) | 18.34 % | 19.02 % | 18.36 % | at most 20 % |
| cycle after the step that sets it, transistors and model | 8, -2.88 and +0.79 ps | 2, -5.62 and -9.42 ps | 2, -3.17 and -6.84 ps | |
| frequency error at 29/4, model settling run | 1.27 ppm | 0.97 ppm | 0.17 ppm | at most 20 ppm |
| edge wander at 29/4, model settling run | 0.72 ps | 0.75 ps | 0.61 ps | at most 2 ps |
| frequency error at 8, fallback (model_lock_fallback) | 0.04 ppm | 0.34 ppm | 0.22 ppm | at most 20 ppm |
| edge wander at 8, fallback | 0.83 ps | 0.68 ps | 0.63 ps | at most 2 ps |
| drift run wander with seeded offsets | 0.85 ps | 0.85 ps | 0.73 ps | |

With the NOR latch the model's agreement was 18.3, 18.7 and 18.0 % and the slow corner's
settling run gave 0.21 ppm. The quarter β at ss stays short of 0.5, as before.

Every figure in this section, apart from the scratch deck's, comes from
`signoff sim signoff/ocafracmult.toml BENCH --corner CORNER --out build/sampler/BENCH-CORNER` for
the sampler, sampler_mismatch, kick, loop and model benches at each corner, and from
`python3 tools/crossings.py --bench sampler -j 3` for the crossings, all at commit 5273b96 on
21 December 2026, on the schematic, with up to three runs at once. The NOR latch figures come
from the sampler bench at commit 9ee7743 on the same day. One run took 25 to 32 s for the
sampler bench, 81 to 86 s for sampler_mismatch, 84 to 110 s for kick, 23 to 25 s for each
crossing, 14 to 16 minutes for the loop and about 7 minutes for the model bench. The whole
transistor loop (`make loop-corners`), the holdover, spur and wire-load runs, the other benches
at the crossings and the whole `signoff run` were not run with the buffered latch.

## Kickback

The kick testbench (benches/kick.sp) runs two copies of the ring with all their pair loads in one
transient, from the same `.ic`, at band 14 and fine 295. Ring a gets six strobes from two kit x3
inverters, and ring b carries the same drivers held low. The gaps between strobes grow by 37 ps
each, so the strobes meet the ring at spread phases. For every strobe edge the bench takes the
difference between the two rings' pair-0 crossing times on the first crossing at least 50 ps
after the edge, less the same difference on the last crossing before it. The row sampler_kick
holds the largest of these at 1 ps or less at every corner.

| sampler | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| two-fin input pair, NOR latch | 0.56 ps | 0.39 ps | 0.36 ps |
| two-fin input pair, buffered latch (the product's) | 0.56 ps | 0.39 ps | 0.36 ps |
| attempt 3 input pair (two 16-fin devices in series, four-fin tail) | 10.6 ps | | |
| attempt 5 | 0.13 ps | 0.12 ps | 0.14 ps |
| attempt 6 | 0.20 ps | 0.21 ps | 0.21 ps |

The two-fin sampler kicks mostly on the falling strobe edge, when the tail turns off and the
latch resets, and the attempt 3 pair kicks by 5 to 10.6 ps on the same edge. With the
preamplifier the largest kick is a fraction of a picosecond at every corner. The two-fin figures
come from the kick bench on the product's sampler (`signoff sim signoff/ocafracmult.toml kick`
at each corner), those of attempts 5 and 6 from the same bench with the preamplifier sampler in
place, and the attempt 3 figure from the same deck with that sampler swapped in, all on
21 December 2026, on the schematic. The buffered latch's figures come from the same bench at
commit 5273b96, and its unstrobed ring runs at the two-fin sampler's frequencies to the last
digit given below. At tt_0p70v_25c the unstrobed ring runs at
2.906 GHz with the two-fin sampler, 2.801 GHz with attempt 5 and 2.818 GHz with attempt 6. At
ss_0p665v_125c it runs at 2.242, 2.179 and 2.188 GHz, and at ff_0p735v_m40c the two-fin and attempt 6
samplers give 4.227 and 4.061 GHz.
