# Supply sensitivity of the ring

The row supply_sensitivity asks for a ring frequency change of at most 0.8 % per % of vdd at
every corner. The bands bench measures it at band 32 and mid code, from two runs of the ring
with its pair loads at vdd and at 1.01 vdd. The ring cells run from vring, which the fine DAC
feeds with current, so the frequency follows the supply only through that current and through
the small rise of vring itself.

| Attempt | Change | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Run |
|---|---|---|---|---|---|
| before | constant-gm bias with its pmos diode straight on Nn2, start-up pull-up gated by vss | 0.66 | 0.95 | 1.59 | bands bench, whole sign-off of the previous revision |
| 1 | bias with stacked pmos and nmos, a follower between the diode and Nn2, start-up pull-up gated by vn, DAC base at 52 fins | 0.386 | 0.494 | 0.376 | bands bench, `signoff sim` at each corner, commit 03ca24e (ff with the divider fix) |
| 2 | attempt 1 with a 66-fin DAC base, the upper DAC units (sources and switches of bits 5 to 9) and the low segment's reference at twice their fins | 0.399 | 0.534 | 0.376 | bands bench, `signoff sim` at each corner, commit 8ee4a97 |

Neither attempt is in the product's netlists, so the bias and the DAC stay as they were. Attempt 2
meets the row at every corner, and the holdover row at ff with it, but the loop bench at tt and
ss and the model bench at ss then miss rows that the product meets (see Attempt 2 below), and
attempt 1 misses model_agreement at tt and ss.

## Where the supply dependence came from

The figures in this section come from short stand-alone ngspice decks (not project benches) of
the ring with its pair loads at band 32 and mid code, and of the bias and DAC alone in DC with
vring held or moved at 0.2 times the supply step. They were run on 2026-12-21 against the
previous revision's blocks.

| Quantity, % per % of vdd | tt | ss | ff |
|---|---|---|---|
| ring frequency | 0.66 | 0.95 | 1.59 |
| DAC current into vring | 0.90 | 1.39 | 2.11 |
| vring | 0.20 | 0.38 | 0.41 |
| bias branch current | 0.45 | 1.06 | 2.48 |
| ring frequency with vbp held at a fixed source-gate voltage | 0.45 | 0.55 | 0.43 |

Three causes add up:

- At ff the start-up never let go. Its three rvt pull-ups, with their gates on vss, held kick
  at 0.36 V against Nsx, so Nst drew 1.85 µA of the 14.4 µA branch out of vbp, and that leak
  rose by 10 % per %.
- At ss Nn2 had 83 mV of drain voltage (vbp at 0.177 V, rtop at 94 mV), too little for
  saturation at 125 °C, so the branch current followed vbp and with it the supply.
- The DAC's own output conductance. Its base device sees vdd - vring (0.315 V at ss), which
  grows with the supply, and this alone accounts for 0.45 to 0.55 %/% of the ring frequency.

## Attempt 1's bias and what was ruled out

Attempt 1's bias holds every device that sets its current at a drain voltage that does not move
with the supply. Each pmos is a 2-fin device under a 16-fin one, Nn2 is 32 fins under 256, and
a 16-fin slvt follower lifts Nn2's drain one low threshold above vbp, which gives it room at
0.665 V. The start-up pull-ups take their gates from vn, so they fade once the bias runs and
kick settles at 5 to 9 mV. The DAC is unchanged apart from its base, which went from 45 to 52
fins. In the stand-alone decks the bias branch current then moved 0.08, 0.13 and 0.10 %/%, the
DAC current 0.52, 0.70 and 0.48 %/%, and the ring frequency 0.39, 0.49 and 0.38 %/%. The bias
draws 24.5 µA at tt in all, against 31.7 µA before.

The slvt follower matters. With a 2-fin lvt follower the diode had only about 0.15 V of drain,
and the ring still moved 0.70 %/% at ss. A stronger follower sink does the opposite, because it
squeezes the diode further.

These were tried in the stand-alone decks and not taken further:

- A base of three 135-fin slvt devices in series. At ss its output conductance only fell from
  1.3 to 1.1 per volt, and the ring still moved 0.94 %/%.
- A cascode under the DAC base. At ss its gate must sit 0.05 to 0.1 V above ground, where no
  sink tracks the supply, and its gate moved by a fifth of the supply step.
- A beta multiplier with its resistor on the pmos side. The sink under vbp went into triode,
  and the branch moved 1.5 to 2.2 %/% at ss.
- A replica of the base device feeding the resistor. It cancels most of the output conductance
  (0.14 to 0.20 %/% of DAC current in DC), but it moves current between the corners, and at
  ss vbp fell to 0.09 V once the typical current had been restored.

## Effect on the bands

The DAC current at band 32 and mid code is 0.64, 0.58 and 0.76 mA at tt, ss and ff, against
0.81, 0.67 and 1.13 mA before, so every band runs slower, most of all at ff where the leak is
gone. The bands bench gives the rows below (schematic, `signoff sim bands`, commit 03ca24e,
at ff with the divider check's node shunt of commit a1868ca). The search margin was 3.50, 1.55
and 4.71 % before.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| band_low | 0.838 GHz | 0.644 GHz | 1.175 GHz | at most 2.4 GHz |
| band_high | 5.483 GHz | 5.090 GHz | 6.050 GHz | at least 4.0 GHz |
| band_overlap | 30.8 % | 21.7 % | 43.4 % | at least 10 % |
| band_search | 1.10 % | 0.62 % | 1.08 % | at least 0 |
| search_divider | 1 | 1 | 1 | 1 |

## Effect on the loop

The slower bias puts 29/4 in band 10 at tt and band 7 at ss (band 14 and 9 before), with less
bank capacitance under the same injection switch. The loop bench at the new preset codes gives
the rows below (schematic and model, `signoff sim loop` on the code of commit a1868ca).

| Row | tt | ss | Limit |
|---|---|---|---|
| lock_quarter, frequency error | 0.313 ppm | 0.101 ppm | at most 20 ppm |
| lock_quarter_wander | 0.519 ps | 0.928 ps | at most 2 ps |
| loop_lock_count | 0 | 0 | 0 |
| loop_lock_correction | 1 | 1 | 1 |
| decision_margin | 20.9 ps | 8.7 ps | at least 8 ps |
| lock_range_quarter | 0.73 % | 0.61 % | at least 0.4 % |
| injection_pull | -0.56 % | -0.36 % | within ±1 % |
| beta_quarter | 0.71 | 0.39 | 0.5 to 0.9 |
| model_agreement | 25.2 % | 28.7 % | at most 20 % |

The decision margin at ss fell from 24.9 ps to 8.7 ps, because the lock region now ends 12.1 ps
after the pulse centre. The model agreement is missed at both corners (13.4 and 19.5 % before).
The transistor run takes up the 20 ps step faster than the fitted model (16.1, 5.7 and 1.1 ps
in the first three cycles at tt, against 19.7, 10.6 and 5.7 ps), and its edge jumps by about
4 ps at the fourth and eighth cycles after the step, which the model does not show.

The logic bench on the refitted table (model bench at tt on commit a1868ca, logic bench on
commit 80879eb with two cases at a time) fails its cold_25 case, because the model's ring
phase steps back during one pulse, and it starts no case after that (10 failed checks, 6 cases
run). Both misses point to the ring carrying less current at a given frequency. Raising the DAC
current back to its old level would bring the band overlap at ss close to 10 % unless the upper
DAC units grow with the base, so that is the next step.

## Attempt 2

Attempt 2 leaves the bias of attempt 1 as it is and gives the DAC more current at the same
gate voltage: the base goes from 52 to 66 fins, each upper unit's two stacked sources and its
switch get twice their fins (2, 4, 8, 16 and 32), and Nlrefa and Nlrefb get 2 fins, which
doubles the low segment with them. At band 32 and mid code the supply current of the ring with
its pair loads is then 1.10 mA at tt (1.08 mA with the old bias, 0.92 mA with attempt 1, from
the stand-alone decks).

Every figure below comes from `signoff sim` on 2026-12-21, on commit 8ee4a97 (bands), 49fb451
(loop and model at tt and ss), 50b0bfc (loop and holdover at ff), 3f6c3a6 (logic) and 743555b
(holdover at tt and ss). These commits differ from 8ee4a97 only in the preset codes, the logic
bench's table, its supply step case and the docs. The previous revision's figures are those of
its results table.

### Bands

| Row | tt | ss | ff | Previous revision | Limit |
|---|---|---|---|---|---|
| supply_sensitivity | 0.399 | 0.534 | 0.376 | 0.66, 0.95, 1.59 | at most 0.8 |
| band_low | 0.994 GHz | 0.751 GHz | 1.412 GHz | 0.980, 0.707, 1.577 GHz | at most 2.4 GHz |
| band_high | 6.682 GHz | 6.090 GHz | 7.436 GHz | 6.460, 5.601, 8.118 GHz | at least 4.0 GHz |
| band_overlap | 55.5 % | 49.7 % | 62.9 % | 47.2, 33.2, 60.6 % | at least 10 % |
| band_search | 3.88 % | 2.47 % | 4.53 % | 3.50, 1.55, 4.71 % | at least 0 |
| search_divider | 1 | 1 | 1 | 1, 1, 1 | 1 |

These are schematic figures. The runs took 470, 450 and 497 s with the code searches below
sharing the machine.

### Preset codes

search_codes (the code search that the codes bench runs, transistors, injection off) was run
with the corner files of each bands run above.

| Target | tt | ss | ff |
|---|---|---|---|
| 29/4, loop presets | band 15, fine 374, 2.89946 GHz | band 10, fine 307, 2.89992 GHz | band 25, fine 519, 2.90008 GHz |
| 3.2 GHz, model presets | band 13, fine 543, 3.19968 GHz | band 8, fine 290, 3.19979 GHz | band 21, fine 510, 3.20025 GHz |

The six searches took 183 to 250 s each. The previous revision's loop presets were bands 14, 9
and 29, so 29/4 runs with about its old bank capacitance at tt and ss.

### Loop, model, logic and holdover

| Row | tt | ss | ff | Previous revision | Source |
|---|---|---|---|---|---|
| lock_quarter | 0.408 ppm | 7629 ppm, missed | 0.380 ppm | 1.26, 0.21, 0.41 ppm | model settling run |
| lock_quarter_wander | 0.76 ps | 272.7 ps, missed | 0.58 ps | 0.72, 0.75, 0.56 ps | model settling run |
| loop_lock_count | 0 | 1, missed | 0 | 0, 0, 0 | schematic |
| loop_lock_correction | -1, missed | -1, missed | 1 | 1, 1, 1 | schematic |
| model_agreement | 74.4 %, missed | 38.4 %, missed | 17.9 % | 18.3, 18.7, 13.5 % | model and schematic |
| decision_margin | 17.6 ps | 13.3 ps | 21.9 ps | 21.8, 21.5, 14.1 ps | schematic |
| beta_quarter | 0.558 | 0.396, missed (pending before) | 0.698 | 0.57, 0.49, 0.64 | schematic |
| lock_range_quarter | 0.695 % | 0.543 % | 0.810 % | 0.73, 0.59, 0.71 % | schematic |
| injection_pull | -0.384 % | -0.255 % | -0.481 % | -0.38, -0.30, -0.53 % | schematic |
| model_lock_fallback | 2.00 ppm | 10533 ppm, missed | not run | 0.39, 0.34, 0.46 ppm | model |
| model_lock_fallback_wander | 0.80 ps | 216.1 ps, missed | not run | 0.72, 0.68, 0.70 ps | model |
| holdover error_pct | 0.854 % | 0.970 % | 0.651 % | 1.024, 1.249, 2.035 % | model fitted at the corner |
| logic_bench, logic_cases | 0, 15 | | | 0, 15 | model and logic |

The loop bench took 875, 877 and 981 s, the model bench 432 s at tt and 396 s at ss, and the
holdover bench 224, 202 and 297 s (tt and ss on commit 743555b). At ff the holdover bench
measured 0.376 %/% at the preset codes and a pull of -0.22 %, so the worst error (+1 % step,
before the hold) fell from 2.035 % to 0.651 %. The holdover bench's own model locked in quarter
mode at ss before the loss.

At tt the transistor run started in lock moves its edge by +13 ps at the fourth and eighth
cycles after the 20 ps step (-7.3, -4.6, -1.0 and -0.5 ps in the first four), so the correction
reads as the wrong sign and the model, which takes up the step smoothly, differs by 74 % of the
step. The jump recurs every fourth cycle, which points to one crossing of the quarter pattern
answering the pulse differently from the other three. Attempt 1 showed it at about 4 ps. Its
cause has not been found.

At ss the model settling run does not lock at 29/4 (the settled code 311 lies next to the
preset 307, but the model ring slips), so the transistor run started from its state is not in
lock either, and its count, correction and agreement fail with it. In the model bench at ss the
aimed pulses of the fallback phase response landed up to 13.8 ps from their targets (3.6 ps in
the previous revision), and the decision instant came out at +10.7 ps in a bracket of +3.2 to
+18.2 ps. The whole logic in the model then walked the fine code from 290 down to about 240 and
never held lock. Cold starts of the same fitted model with only the decision instant changed
(stand-alone runs of the bench's cold start, not project benches) locked at 5.0, 7.5 and 9.0 ps
(+2.2, +0.4 and -1.6 ppm), so the miss lies in the decision estimate at the edge of a wide
bracket and in a lock that the fallback holds only at the near side of it.

The loop bench at tt with attempt 1's DAC and its presets (band 10, fine 299) in the working
tree of commit 3f6c3a6, which holds the resized selector drivers, gives the right correction
sign and a count error of 0, but misses the agreement at 23.5 % (723 s). Its decision margin is
9.6 ps, β 0.67 and the pull -0.50 %. Its edge jumps by +2.8 ps at the fourth and eighth cycles
after the step, against +13 ps with attempt 2. The same arrangement at ss (band 7, fine 362)
locks in the model (1.69 ppm, 0.84 ps) and gives a count error of 0 and the right correction,
but misses the agreement at 32.2 % and β at 0.44, with a decision margin of 9.4 ps (823 s).

The model bench at ss with attempt 1's DAC and its presets (band 5, fine 170) in the working
tree of commit 3f6c3a6 passes: 0.252 ppm and 0.573 ps, with a fine step of 117.7 ppm, β 0.64,
aimed pulses within 3.4 ps of their targets and the decision instant at +6.8 ps in a bracket
of +4.4 to +9.3 ps (328 s). With attempt 2 the fine step is 174.9 ppm and β 0.34, which
suggests that the fallback holds a narrower span of decision instants while the wider bracket
places the decision less exactly.

The logic bench on the table refitted from the model bench at tt (commit 49fb451) passed cold_25,
which failed with attempt 1. Its supply_step case expected the 1 % step to end in the lost-lock
exit, but with 0.4 %/% at tt the lock now holds through the step, so that case fails two
checks (8 failed checks with 9 cases run, in 209 s). With the case changed to accept a held lock
(a change that is not in the product's bench), the bench on commit 3f6c3a6 passes with 0 failed checks and 15 cases run (206 s, three cases at a
time).
