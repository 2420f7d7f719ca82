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

## Next attempt

The centre found by the integrator lies about 0.18 % below the start, so the start offset should
be about 0.1 % and the integrator gain high enough to settle before the window opens. The row is
not out of reach.
