# Holdover at the fast corner

The holdover row asks that the output stay within 2 % of its target for 10 µs after the
reference is lost, with a 1 % supply step at the same instant, in the model. The holdover bench
fits the model at each corner to transistor runs at the 29/4 preset codes and removes the
reference after a quarter lock (README, section Holdover bench). Every figure below comes from
`signoff sim signoff/ocafracmult.toml holdover --corner ff_0p735v_m40c` on 2026-12-21.

| Attempt | Change | Error in 10 µs | Before the hold | With the code held | Pull |
|---|---|---|---|---|---|
| 1 | bench as built, commit 4db1257 | 2.035 % | +2.035 % (+1 % step) | -1.681 % (-1 % step) | -0.505 % |

The same bench with one of its two aimed pulses in a gap instead of the decision bracket
(commit 7f3aba2) gave 1.966 %. Its decision bracket was 14 ps wide and its pull -0.42 %,
against -0.53 % in the loop bench, so that figure is not counted as a pass.

## Budget terms of attempt 1

| Term | +1 % step | -1 % step |
|---|---|---|
| Supply term, sensitivity at band 29, fine 408 times the step | +1.571 % | -1.576 % |
| Tracked code at the loss against 29/4, old supply (pull still in) | +0.456 % | +0.456 % |
| Tracking residual, code moved between the lock and the loss | +0.013 % | +0.013 % |
| Pull residual, preset code against 29/4 | -0.121 % | -0.121 % |
| Largest error before the hold | +2.035 % | -1.680 % |
| Largest error with the code held | +1.462 % | -1.681 % |

## Why it falls short

The held code itself keeps the output within 1.7 %. The miss lies in the 25 ns between the last
reference edge and refmon's hold, when injection has stopped but the ring still runs at the
tracked code, 42 LSB (0.456 %) above the free-running code for 29/4, and the supply has already
moved. With a sensitivity of 1.57 %/% at the fast corner the two add up to 2.03 %. The error is
read over 29 output periods, so any stretch before the hold that is longer than 10 ns shows at
its full size, and a faster loss detection would have to hold the code within a few reference
cycles to change that.

The fast corner's supply sensitivity is also over its own row (0.8 %/%). By the same sum, a
sensitivity of 0.8 %/% would give about 1.26 % before the hold. The pull residual of -0.121 %
works in favour of the +1 % step here. It is the preset code's offset from 29/4 in the
phase-response runs (the codes bench read the same code at +0.003 % in its shorter free run),
and the logic's own fine search would leave a different one.

## Attempt 2

The bias was rebuilt so that its branches hold their drains off the supply, with a stronger fine
DAC (recorded under supply sensitivity as its attempt 2). With it the ring moved 0.376 %/% at the
fast corner's 29/4 codes, and the holdover bench gave 0.651 % at ff_0p735v_m40c, 0.854 % at
tt_0p70v_25c and 0.970 % at ss_0p665v_125c (model fitted at each corner, `signoff sim` on
21 December 2026 of that design). The same design lost the loop bench's correction at tt and its
quarter lock at ss, so it is not in the product, and the row stays missed at ff with the
product's bias.

## With the resized drivers

After the selector's drivers were resized for the eight-fin switch, the holdover bench gave
1.980 % at ff_0p735v_m40c (`signoff sim` on 21 December 2026 of that revision): the pull at the
decision instant came out at -0.454 % against -0.505 %, the tracked code carried 0.403 % against
0.456 %, and the supply term stayed at 1.571 %. The row is met there by 0.02 %, which is no
margin. The supply sensitivity of 1.57 %/% at the fast corner remains the term to cut.

## Judged at both ends of the decision bracket

The decision instant is known only to within the bracket of the aimed pulses (3.8 to 11.0 ps
wide in this bench), and the pull at the decision instant moves by up to 0.18 % across it. The
holdover bench now runs its model at both ends, with the series fitted to the model's rate form
and matched at each end, and keeps the worse. On the same circuits it gave 1.132, 1.349 and
2.184 % at tt, ss and ff at the early end, and 1.063, 1.154 and 2.007 % at the late end
(`signoff sim` of this revision on 21 December 2026). At ff both ends miss, because the tracked
code carries 0.603 % of pull at the early end and 0.429 % at the late end, on top of the supply
term of 1.571 %. The row was never met with margin. It stays on the pending list until the
supply-insensitive feed is built.

## With the doubled bias branch

The bias branch now runs at twice its first current, for the random jitter
(doc/attempts/jitter_fallback.md). That cut the start-up leak's share of the branch at ff and the fast
corner's supply sensitivity from 1.571 to 1.499 %/% for a +1 % step. The clean clone's
`signoff run` of commit 6d4c2a4 gave 1.153, 1.270 and 2.070 % at tt, ss and ff at the early
end, and 1.871 % at ff at the late end, with 0.562 % of pull carried in the tracked code there.
An eightfold branch gave 1.741 % at ff with a supply sensitivity of 1.202 %/%, but it cost the
fast corner's model agreement (doc/attempts/jitter_fallback.md), so the row stays on the
pending list until the supply-insensitive feed is built.

## After the routing of one pair a pulse

With each quarter pulse routed to the one pair whose crossing it meets, the tracked code carries
only the pull of that pair (-0.146 % at tt, -0.075 % at ss and -0.169 % at ff at the worse end
of the decision bracket, loop bench), not the 0.43 to 0.64 % of both pairs. The holdover bench
on this revision (signoff sim at each corner, before the final clean clone) then gave 0.762 % at
tt, 1.041 % at ss and 1.685 % at ff against 2 %, so the row is met without the
supply-insensitive feed, which stays on the pending list for the supply sensitivity.
