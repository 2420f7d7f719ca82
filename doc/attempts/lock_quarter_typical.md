# Lock at 29/4 on transistors, typical corner

The loop bench runs the whole transistor loop at 29/4 in quarter mode with the tracking RTL
through d_cosim, starting 150 degrees past the A rising crossing. The frequency error is taken
over the last 40 reference cycles and the wander compares the last output edge before each
reference edge four cycles apart. Every figure below comes from the schematic, from the loop
bench at tt_0p70v_25c.

| Attempt | Change | Frequency error | Wander | Snapshot misses |
|---|---|---|---|---|
| 1 | first loop: 8-fin switch, strobe at the pulse centre, two-fin sampler | slipping every 11 to 12 cycles | | several |
| 2 | strobe moved to the injection null, 24-fin switch, 16-fin sampler | 17,240 ppm | 173 ps | 21 |
| 3 | 8-fin switch, sampler with two 16-fin devices in series, start 0.3 % or 0.6 % fast | 12,891 and 9,834 ppm | 225 and 250 ps | 25 and 22 |
| 4 | sampler back to a two-fin input pair, start 0.3 % fast | 148 ppm | 9.0 ps | 0 |
| 5 | gear-shifted track, preset free-running code, strobe still at the null | 24,454 ppm | 240 ps | 41 |
| 6 | strobe from the replica's first stage, gear shift at every reversal | 4,874 ppm | 287 ps | 24 |
| 7 | gear shift only while the crossings follow the prediction, two-run form | 1.12 ppm | 0.66 ps | |

## What each attempt showed

In attempt 1 the ring read the crossings in the right order but drifted late by about 4 ps a
cycle and slipped. The ring's response to a pulse is one-sided, strong when the pulse comes
after the crossing and weak when it comes before, and the strobe sat about 11 ps ahead of the
injection null.

In attempts 2 and 3 the ring ran 1.7 % slower under the loop than free running and never
locked. The alignment run, with strobes but no injection, showed the cause: each strobe
lengthened the next ring periods by 30 to 40 ps in all, through the sampler's large input gates.

In attempt 4 the loop locked in quarter mode from cycle 9 on. The crossing met stepped by one
each cycle and every snapshot agreed with the prediction. The start code was set 0.3 % fast, so
the integrator walked the fine code down from 317 to 305 at a quarter LSB a cycle through the
whole run. The edge then drifted by about 0.25 ps a cycle (the 148 ppm), and near the end of the
run, with the ring close to its centre, the lock neared the weak side of the phase response and
the four-cycle wander grew to 9 ps.

In attempt 5 the logic never left reset, because d_cosim passed only 32 of the tracking
wrapper's 34 input bits, so the fine code sat at mid-scale (whole transistor loop, 78 cycles).

In attempt 6 (whole transistor loop, 78 cycles) the decision instant sat near the middle of the
lock region, but the ring slipped for the whole run with the fine code at 291 to 293. The
injection pulls the ring about 0.5 % slow, so the free-running code must rise by about 38 LSB
before the ring can lock, and the first gear shift dropped a gear at every reversal of the
decision, which a slipping ring makes at the beat. The gain reached 1/8 LSB a cycle within 20
cycles.

In attempt 7 track drops a gear only while the crossings follow the prediction and returns to
the start gain on a slip. The loop bench ran the two-run form at typical: the model fitted in
the same bench settled at code 333 with 1.12 ppm and 0.66 ps of wander over its last 40
cycles (0.125 ppm and code 332 in an earlier run with 16 phase-response pulses), and the transistor loop started in lock at that code counted 29 output edges in each
whole four-cycle pattern and followed a 20 ps reference step with track reading early. Its step
response agreed with the model's within 11.5 % of the step over ten cycles. The
figures of attempts 5 and 6 come from the whole transistor loop and those of attempt 7 from
the model settling run of the loop bench (signoff sim loop at tt_0p70v_25c).

## Before attempt 5

The centre found by the integrator lies about 0.18 % below the start, so the start offset should
be about 0.1 % and the integrator gain high enough to settle before the window opens. The row is
not out of reach.
