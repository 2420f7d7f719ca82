# DAC and bias term of the jitter estimate

The rows jitter_feed_fallback and jitter_feed_quarter judge the DAC and bias term of the model
bench's jitter estimate at tt against 0.5 ps. Without a filter the clean clone of commit
d64e2a6 gave 2.514 and 2.58 ps, 2.50 and 2.56 ps of it the bias devices' noise, which the DAC
mirrors from vbp. Attempt 1 met both rows, and the clean clone of commit df8618b gives 0.281
and 0.279 ps.

## Attempt 1: gate filter with a power-up wait

Every gate of fine_dac was moved onto vbpf, which held vbp through 1 MΩ and 2 pF to vdd (80 kHz
at typical). The control logic held start and preset for 16,384 reference cycles after reset
(41 µs, STATUS bit 6 feed_ready), a new feed bench ran the bias and the DAC from a 1 ns supply
ramp for 45 µs, and the transistor benches held the filter at vbp with an ideal copy for their
first 3 ns. The filter is that of attempt 4 on the supply sensitivity (Supply sensitivity of
the ring, section Attempt 4), which was run only on stand-alone decks, here on this revision's
bias and inside the product's benches. The work is kept on the branch feed-filter (commit
aebddf5) and is not in the product.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DAC and bias term, fallback and quarter | 0.281, 0.278 ps | | | model bench at tt |
| Jitter estimate, fallback and quarter | 0.50, 0.57 ps | | | model bench at tt |
| Filter settled to 0.05 % of the ring current | 17.0 µs | 23.6 µs | 10.9 µs | feed bench |
| Gate leakage drop across the resistor | 79 µV | 165 µV | 74 µV | feed bench |
| Quarter β of A alone, worse end | 0.531 | 0.386 | 0.584 | loop bench, up to two aimed runs |
| model_agreement | 4.96 % | 3.56 % | 14.51 % | loop bench |

Both rows were met. The loop bench met its rows at every corner apart from beta_quarter at ss,
which is pending on this revision too, and the mux bench at tt, the holdover bench at ff and the
logic bench met theirs, each run once with `signoff sim` at that corner.
The clean clone of commit aebddf5 (`bash .ci/run`, 23 December 2026) then failed at the
fallback ratio, which no single-bench run had covered. At ss the model bench's fallback lock
missed by 4,888 ppm with 265 ps of wander, the fallback lock bench by 6,690 ppm, and the spur
bench stopped because the decisions of its quarter response never flipped. At ff the model's
band and fine search landed 0.199 % beyond its target. The planted sampler fault could then
catch nothing, since its row failed without it. The filter was not the cause. The aimed phase
run had left the response's peak unmeasured, the fallback lock bench fitted five coarse pulses
alone, the spur bench's stored aim no longer fitted the ring's start, and the fast corner's
model codes lay outside the band where its search landed (Design failures, section Fallback
lock lost at ss with the gate filter). With those benches mended, the clean clone of commit
df8618b met every row at every corner apart from the logic bench at tt, whose quarter-failure
case needed a fallback relock at one crossing of A out of two (Design failures, section
Quarter-failure case that read one crossing of A).

Two side findings stand. With one aimed run inside the decision bracket of A alone, the loop
bench at tt gave a quarter β of 0.491 or 0.530 at the late end, as the bracket happened to end
at +3.4 or +2.2 ps on the same response. Taken to a crossing of +3.03 ps along their own slope,
the unfiltered feed and filters of 2 pF, 500 fF and 200 fF give -1.55, -1.55, -1.55 and -1.54 ps
of shift there. Smaller filter capacitors with the same corner failed elsewhere: at 500 fF the
model bench's kicks into vring were no longer linear (1.153 of twice a single kick), and at
200 fF the loop bench at ss sampled nothing between +5.6 and +51.9 ps and ended its lock region
at the decision.

## On the supply-insensitive bias

With the supply-insensitive bias each of the DAC's three gate lines has its own filter, and the
model bench at tt (`signoff sim` on commit 69bef1b) gives 0.376 and 0.368 ps for the DAC and
bias term, 0.08 ps of it from the bias devices, against 0.5 ps. The cascoded base's own noise
sets most of the rest. The whole estimate is 0.621 ps in fallback and 0.632 ps in quarter mode.
