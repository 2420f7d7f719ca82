# Quarter correction at the slow corner

The row beta_quarter asks for a quarter correction between 0.5 and 0.9 at every corner: the
slope of the phase response of one pulse on A and B together, taken at the sampler's decision
instant. The loop bench measures it on transistors at 29/4 from single pulses fired at the
free-running ring at the preset codes, and fits the shifts with a Fourier series. It is met at
typical (0.57) and at the fast corner (0.64, with the drivers before the fourth attempt) and
missed at ss_0p665v_125c.

| Attempt | Change | β at ss | Pull at ss | Run |
|---|---|---|---|---|
| 1 | decision instant moved near the middle of the lock region (strobe from the replica's first stage), pulse width trim 10 | 0.45 | -0.30 % | loop bench, clean-clone sign-off of the revision that repaired design review case 20 |
| 2 | wider pulse, trim 11 | 0.455 | larger than at trim 10 | injection bench at ss, before the repairs of this revision |
| 3 | pulses aimed at the decision instant and the widest gaps, fitted with a penalised series (a change of the measurement, not of the circuit) | 0.49 and 0.36 | -0.31 and -0.34 % | loop bench at ss, two runs of this revision |
| 4 | selector drivers sized for the 8-fin switch, same width and switch charge | 0.489 against 0.365 | -0.30 against -0.34 % | loop bench at ss, commit c398a97 against a rerun of commit 932bcab |

## What the attempts showed

The fourth attempt resized the selector's gate drivers, which were still sized for a 24-fin switch.
The loop bench reads β at ss as 0.489 with the new drivers against 0.365 for the old ones at the
same preset codes, and at tt as 0.572 against 0.608. The pulse bench shows why no real change
was to be expected. The charge that the switch passes over one pulse with 10 mV across it is
0.222 fC at ss with either driver, against 0.320 fC at tt, so the slow corner's weaker injection
comes from the gate overdrive at 0.665 V and not from the gate edges. A side deck of the switch
alone (run on 21 December 2026 and not kept as a bench), with its gate driven at the same width
by 1 ps edges, passed 0.237 fC at ss, so a driver can add at most about 7 %. The difference of
0.12 between the two β figures lies within the ±0.07 scatter of each single-pulse measurement
(see below), and 0.489 is still short of 0.5, so the row stays missed.

The slow corner's phase response is nowhere steeper than about 0.5 over the lock region, so
moving the decision instant within it cannot reach the row. A wider pulse adds little slope and
more pull, because the ring's response to a longer pulse saturates. The slope read from single
pulses also scatters by about ±0.07 with the positions that the pulses land on, because the
response has a kink near the decision instant.

The transistor loop itself corrects a little faster than the single pulses suggest. In the run
started in lock at ss the edge took up a 20 ps reference step as 20.9, 12.1, 5.8 and 3.7 ps in
successive cycles, a decay of 0.48 to 0.64 a cycle, so the loop's own correction is about 0.45.

Raising the switch's strength would raise β at every corner together, and the fast corner
(0.64) leaves room for about 1.4 times the present strength before it reaches 0.9, while the
slow corner needs about 1.4 times to reach 0.5. With the drivers now sized for the switch in use,
that strength can only come from the switch itself (more fins, or a lower threshold), with the
pull at the fast corner (-0.53 % before the resize) watched against its 1 % limit.

## Judged at both ends of the decision bracket

This is a change of measurement, not an attempt. The loop bench now reads β at both ends of
the decision bracket and judges the row at the worse end. On the same circuits it gave 0.617
and 0.469 at tt (bracket -2.19 to +8.46 ps), 0.518 and 0.418 at ss (+1.89 to +6.60 ps) and
0.645 and 0.635 at ff (-6.14 to -1.88 ps), early end first (loop bench, quarter phase response
on the schematic, clean clone of this revision). The typical corner is therefore found out as
well, by the width of its bracket, and the row stays pending until the injection at the slow
corner is strengthened.
