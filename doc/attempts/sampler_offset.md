# Sampler offset

The sampler is a StrongARM latch with a PMOS input pair, because the ring crosses at a common mode of
0.15 to 0.35 V. The sampler's offset must be no more than 20 mV at every corner. It is also
required to resolve 1 mV at every common mode in that range, with a 10 mV decision delay under
90 ps at ss_0p665v_125c.

The figures below come from the schematic sampler testbench. It gives every device a random
threshold shift with 30 fixed seeds and finds each sampler's flip point with a binary search.
During these attempts the draws came from ngspice's own generator inside the deck. signoff does
not accept a seed set inside a deck, so the search now runs as the sampler_mismatch command bench
(`model/bench.py sampler_offset`), which draws each sampler's shifts from NumPy with seeds 1 to 30.
Those draws differ from the ones below, and the kept design gives 16.1 mV at ss_0p665v_125c there. The offset figure is the larger of 3 sigma and the worst offset seen. Because the
seeds are fixed, you can compare attempts 1 and 2 directly; attempt 3 changed the device list and so every draw. A sample of 30 still leaves each figure
uncertain by roughly 13 %, so aim for some margin below the limit.

| attempt | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| 1 | 46.0 mV | 48.8 mV | 46.4 mV |
| 2 | 16.2 mV | 21.1 mV | 15.5 mV |
| 3 | 13.9 mV | 16.9 mV | 13.5 mV |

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

## Conclusion of attempt 3

The limit is met at every corner without a preamplifier. The smallest margin is at ss, at 16.9 mV
against 20 mV. The input pair is still the larger source of offset. If you need more margin, you can
try a third series input device, which adds about another 0.35 fF to each ring node.
