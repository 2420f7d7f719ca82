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
| 3 | bias with a follower-driven vbp and cascoded pmos branches, start-up gated by vn, cascoded DAC base with its own rvt-diode gate | 0.201 | 0.382 | 0.205 | bands bench, `signoff sim` at each corner, commit 3038bc6 |
| 4 | attempt 3's feed with an RC filter (1 MΩ, 2 pF to vdd) on each DAC gate line it feeds: vbp at the DAC, the base gate and the cascode gate (1 pF) | 0.202 | 0.379 | 0.208 | stand-alone decks of the ring with its pair loads, 22 December 2026 (static; the filters pass DC) |
| 5 | attempt 4 in the product's netlists, with a one-fin start-up kick and the benches' filters held at their lines for 3 ns | 0.202 | 0.379 | 0.207 | bands bench, `signoff sim` at each corner, commit 4f97567 |

Attempts 1 and 2 never reached the product's netlists. Attempt 2 meets the row at every corner,
and the holdover row at ff with it, but the loop bench at tt and ss and the model bench at ss
then miss rows that the product meets (see Attempt 2 below), and attempt 1 misses
model_agreement at tt and ss. Attempt 3 meets the row at every corner with the ring current
within 8 % of the product's, but the loop bench at ss misses model_agreement (34.7 %), which the
product meets, and its quarter β at ss falls from 0.49 to 0.38 (see Attempt 3 below). Attempt 5 puts
attempt 4's feed into the product and meets the row at every corner and crossing (see Attempt 5
below).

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

## Attempt 3

Attempt 3 keeps the DAC's binary bits and both port lists as they are, and changes the bias and
the DAC base so that no device that sets the ring current sees a drain voltage that moves with
the supply. Its first netlists (commit 1563e8b) went through every bench named below. A
settling fix followed (commit 3038bc6), and only part of the benches were run again on it, as
each section says. The netlists of the attempt are those of commit 3038bc6, which the history
keeps through a merge that took none of its files.

### Bias

The pmos diode no longer sits on Nn2. Np1's drain (z) drives the gate of an 8-fin lvt source
follower (Nf) whose source is vbp, and a 2-fin slvt sink on vn (Nfs) draws a few microamperes
from vbp. Nn2 therefore works from z, about one nmos threshold above vbp, and in the first
netlists kept 0.28 V at ss (83 mV before), while vbp stays a low-impedance node. Np2 gets a 4-fin slvt cascode
(Nq) with its gate on vbp, which holds its drain near z, so the two pmos branches see the same
drain voltage and neither moves with the supply. Nn1 and Nn2 are slvt, which keeps vn low enough
for Nq at ss, and Nn2 is a 64-fin device over a 32-fin one. The start-up pull-ups take their
gates from vn and Nsx is a 4-fin slvt device, so once the bias runs kick sits at 12 to 23 mV.
In the first netlists Nst then leaked 0.6, 8 and 0.04 nA at tt, ss and ff (DC, vring held),
where it leaked 1.85 µA at ff before. vbp carries 3 fF to vdd, scaled by cscale.

### DAC base

The base no longer takes its gate from vbp. A one-unit copy of the bias current (Nbra and Nbrb,
with a slvt cascode Nbrq on vbp like Nq) feeds an nmos diode, and two stacked sinks draw eight
times that current through a 64-fin rvt diode (vbase, about 0.41 V) and through an 8-fin lvt
diode (vcas, one lvt gate drop below vdd). The base is 245 slvt fins on vbase, under a 400-fin
slvt cascode on vcas. The cascode holds the base's drain at a fixed drop from vdd, so the base no
longer sees vdd - vring grow with the supply. In the first netlists the base kept 0.14 V and
the cascode 0.17 V at ss. The low-density rvt diode gives the slvt base more current at ff and
less at ss, which the old base got partly from the start-up leak, so the ring current stays
within 8 % of the previous revision's at every corner. The bias and the DAC have 15 more devices than before.

### Settling

The loop and model benches measure free-running frequencies from 0.5 ns after the supply ramp.
With the first netlists (10 fF on vbp, a 256-fin upper Nn2, twice the copy current in the base
diodes) the DAC current with vring held was still 4, 10 and 6 % short at tt, ss and ff then,
against 1.2 % over, 2.6 % short and on value for the previous revision. The second netlists are
2.3, 3.9 and 1.3 % short at 0.5 ns and within 0.2 % at 0.75 ns (stand-alone supply ramps, vring
held at its ring value).

### Stand-alone figures

These come from short ngspice decks (not project benches) run on 2026-12-21: the ring with its
pair loads at band 32 and mid code, from a supply ramp at vdd and at 1.01 vdd, both at a 4 ps
step, with the DAC current averaged into vring over the measured cycles.

| Quantity | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| DAC current into vring, previous revision | 0.805 mA | 0.670 mA | 1.133 mA |
| DAC current into vring, commit 1563e8b | 0.853 mA | 0.692 mA | 1.086 mA |
| DAC current into vring, commit 3038bc6 | 0.820 mA | 0.663 mA | 1.051 mA |
| Ring frequency, previous revision | 1.776 GHz | 1.312 GHz | 2.745 GHz |
| Ring frequency, commit 1563e8b | 1.853 GHz | 1.342 GHz | 2.658 GHz |
| Ring frequency, commit 3038bc6 | 1.799 GHz | 1.303 GHz | 2.593 GHz |
| DAC current, %/% of vdd, previous revision | 0.90 | 1.39 | 2.11 |
| DAC current, %/% of vdd, commit 1563e8b | 0.26 | 0.60 | 0.25 |
| DAC current, %/% of vdd, commit 3038bc6 | 0.28 | 0.56 | 0.28 |
| Ring frequency, %/% of vdd, previous revision | 0.66 | 0.94 | 1.59 |
| Ring frequency, %/% of vdd, commit 1563e8b | 0.19 | 0.40 | 0.18 |
| Ring frequency, %/% of vdd, commit 3038bc6 | 0.20 | 0.37 | 0.21 |

The slow corner keeps most of what is left. There vbp sits at 0.16 to 0.17 V, and the copy of
the bias current and the bit 9 unit still see their drain voltages move.

The same decks at the four crossings of the crossings report give the figures below for the
first netlists. They were not run on the second. The previous revision's figures agree with
that report to within 0.01.

| Crossing | Previous revision | Commit 1563e8b |
|---|---|---|
| slow_cold | 1.056 | 0.188 |
| fast_hot_low | 0.887 | 0.333 |
| slow_fast_passives | 1.255 | 0.787 |
| fast_slow_passives | 1.673 | 0.190 |

At slow_fast_passives the bias current rises by about half and vbp falls to 0.06 V, so that
crossing sits at the limit. At fast_slow_passives the DAC current is 24 % below the previous
revision's (0.835 against 1.094 mA), so the band coverage at that crossing needs checking.

### Bands

Every figure below comes from `signoff sim signoff/ocafracmult.toml bands --corner CORNER` on
2026-12-21, three runs at a time. The previous revision's figures are those of its results table.

| Row | tt | ss | ff | Previous revision | Limit |
|---|---|---|---|---|---|
| supply_sensitivity, commit 3038bc6 | 0.201 | 0.382 | 0.205 | 0.66, 0.95, 1.59 | at most 0.8 |
| supply_sensitivity, commit 1563e8b | 0.187 | 0.407 | 0.181 | | |
| band_low, commit 3038bc6 | 0.995 GHz | 0.696 GHz | 1.510 GHz | 0.980, 0.707, 1.577 GHz | at most 2.4 GHz |
| band_low, commit 1563e8b | 1.024 GHz | 0.717 GHz | 1.546 GHz | | |
| band_high, commit 3038bc6 | 6.526 GHz | 5.606 GHz | 7.636 GHz | 6.460, 5.601, 8.118 GHz | at least 4.0 GHz |
| band_high, commit 1563e8b | 6.706 GHz | 5.751 GHz | 7.813 GHz | | |
| band_overlap, commit 3038bc6 | 45.7 % | 40.0 % | 50.6 % | 47.2, 33.2, 60.6 % | at least 10 % |
| band_overlap, commit 1563e8b | 46.8 % | 40.1 % | 51.4 % | | |
| band_search, commit 3038bc6 | 2.15 % | 0.72 % | 3.11 % | 3.50, 1.55, 4.71 % | at least 0 |
| band_search, commit 1563e8b | 1.96 % | 0.41 % | 3.65 % | | |
| search_divider, both | 1 | 1 | 1 | 1, 1, 1 | 1 |

The runs on commit 3038bc6 took 367, 248 and 387 s, and those on commit 1563e8b 360, 353 and
386 s. The smallest fine range on commit 3038bc6 is 12.8, 14.1 and 10.5 % of f, so ff falls short
of the block's first target of 12 % (Design failures, section Fine range at the fast corner below its first target). The band search margin at ss is
the smallest that any revision has had.

### Preset codes

`search_codes` (the code search that the codes bench runs, transistors, injection off) was run
with the header of each bands run on commit 1563e8b and its cell file, into which the second
netlists' bias and fine_dac were copied for the searches on commit 3038bc6. Each search took
130 to 190 s. The loop bench on commit c317e29 used the tt and ss codes below, and this
revision's preset tables hold the codes of commit 3038bc6.

| Target | tt | ss | ff |
|---|---|---|---|
| 29/4, commit 3038bc6 (loop presets) | band 15, fine 462, 2.89991 GHz | band 9, fine 561, 2.90002 GHz | band 27, fine 513, 2.89996 GHz |
| 3.2 GHz, commit 3038bc6 (model presets) | band 12, fine 381, 3.20008 GHz | band 7, fine 444, 3.20040 GHz | band 22, fine 336, 3.19990 GHz |
| 29/4, commit 1563e8b | band 16, fine 569, 2.90013 GHz | band 9, fine 350, 2.90044 GHz | band 28, fine 523, 2.90003 GHz |
| 3.2 GHz, commit 1563e8b | band 13, fine 444, 3.20022 GHz | band 7, fine 246, 3.19941 GHz | band 23, fine 337, 3.19978 GHz |

The previous revision's loop presets were bands 14, 9 and 29, and its model presets bands 12, 7
and 25. The kick bench runs band 14, fine 295 at every corner, which was the typical 29/4 point
of the previous revision. It was neither changed nor run.

### Loop, model, holdover and start-up

The loop bench was run on the first netlists at every corner (presets of commit 975e3ea), and
on the second netlists at tt and ss (commit c317e29). The model, holdover and start-up benches
were run on the first netlists only (commit 975e3ea). All are `signoff sim` runs of 2026-12-21.

| Row | tt | ss | ff | Previous revision | Source |
|---|---|---|---|---|---|
| lock_quarter, commit c317e29 | 0.269 ppm | 1.437 ppm | | 1.26, 0.21, 0.17 ppm | model settling run |
| lock_quarter, commit 975e3ea | 0.224 ppm | 0.890 ppm | 0.312 ppm | | model settling run |
| lock_quarter_wander, commit c317e29 | 0.567 ps | 0.715 ps | | 0.72, 0.75, 0.61 ps | model settling run |
| lock_quarter_wander, commit 975e3ea | 0.576 ps | 0.893 ps | 0.351 ps | | model settling run |
| loop_lock_count, commit c317e29 | 0 | 0 | | 0, 0, 0 | schematic |
| loop_lock_count, commit 975e3ea | 0 | 0 | 0 | | schematic |
| loop_lock_correction, commit c317e29 | 1 | 1 | | 1, 1, 1 | schematic |
| loop_lock_correction, commit 975e3ea | 1 | -1, missed | 1 | | schematic |
| model_agreement, commit c317e29 | 17.95 % | 34.7 %, missed | | 18.3, 18.7, 18.0 % | model and schematic |
| model_agreement, commit 975e3ea | 35.2 %, missed | 159.5 %, missed | 14.7 % | | model and schematic |
| decision_margin, commit c317e29 | 24.1 ps | 17.0 ps | | 21.8, 21.5, 15.5 ps | schematic |
| decision_margin, commit 975e3ea | 20.0 ps | 20.5 ps | 21.3 ps | | schematic |
| beta_quarter, commit c317e29 | 0.582 | 0.377, missed | | 0.57, 0.49, 0.65 | schematic |
| beta_quarter, commit 975e3ea | 0.561 | 0.454, missed | 0.644 | | schematic |
| lock_range_quarter, commit c317e29 | 0.661 % | 0.584 % | | 0.73, 0.59, 0.69 % | schematic |
| lock_range_quarter, commit 975e3ea | 0.657 % | 0.553 % | 0.741 % | | schematic |
| injection_pull, commit c317e29 | -0.416 % | -0.369 % | | -0.38, -0.30, -0.47 % | schematic |
| injection_pull, commit 975e3ea | -0.456 % | -0.304 % | -0.429 % | | schematic |
| model_lock_fallback, commit 975e3ea | 0.749 ppm | 0.131 ppm | 0.603 ppm | 0.04, 0.34, 0.20 ppm | model |
| model_lock_fallback_wander, commit 975e3ea | 0.768 ps | 0.846 ps | 0.565 ps | 0.83, 0.68, 0.64 ps | model |
| holdover error_pct, commit 975e3ea | | | 0.490 % | 0.969, 1.236, 1.980 % | model fitted at the corner |
| ring_start_latched and ring_start_ramp, commit 975e3ea | 1 | 1 | 1 | | schematic |

The loop bench took 814 and 775 s on commit c317e29 (tt, ss), and 1006, 939 and 1025 s on commit
975e3ea. The model bench took 425, 416 and 438 s, and the holdover bench 233 s. The model bench's
jitter rows are not measured, as in the previous revision. At ff the holdover bench measured
0.183 %/% at the 29/4 preset and a pull of -0.28 %.

On the first netlists the transistor run at ss started away from its lock point. Its edge drifted
by a few picoseconds a cycle and jumped by 26 ps every fourth cycle, so the correction read as
the wrong sign, and at tt a jump of about 5 ps every fourth cycle took the agreement to 35 %.
Both followed from the DAC current still rising when the bench measured its free-running
frequencies (see Settling). With the second netlists the tt run follows the model to 18 % and
shows no jump. At ss the correction has the right sign, but the edge still jumps by 3 to 6 ps at
the fourth and eighth cycles after the step, and the agreement is 34.7 %. Quarter β at ss is
0.377, below the previous revision's 0.49, which already missed the row.

With a sensitivity of 0.38 %/% at ss and a quarter lock range of 0.58 %, a 1 % supply step now
leaves about 0.2 % for the re-centre error and one tracking step at ss, and more at tt and ff.

### Not run

The model and holdover benches were not run on the second netlists, the loop bench not at ff on
them, the holdover bench not at tt and ss, the logic bench not with a table refitted to
attempt 3, and neither the crossings report nor the wire-load report.

### Outcome

The product keeps its bias and DAC base. Attempt 3 shows that the three causes can be removed
within the ring current's 10 % and the bands' rows, but at ss the transistor run started in lock
does not follow the fitted model after the 20 ps step. The model's per-cycle correction is known
to be weaker than the transistors' (the plain fitted series against the series matched to the
model's rate form), and the edge jump every fourth cycle after the step is not explained. Both
must be settled before the bias is changed again.

## Attempt 4

Attempt 4 starts from attempt 3's bias and DAC base (the netlists of commit 3038bc6) and adds a
low-pass filter on every gate line that the DAC takes from the feed, so that the bias noise no
longer reaches the ring. Each filter is a resistor from the line to a new gate node and a
capacitor from that node to vdd, the rail on which the mirrors' sources sit, so that a supply
step reaches both ends of each gate at once. The netlist change inside fine_dac was:

```
Rf1 vbp vbpf {1meg*rscale}
Cf1 vbpf vdd {2p*cscale}
Rf2 vbase vbasef {1meg*rscale}
Cf2 vbasef vdd {2p*cscale}
Rf3 vcas vcasf {1meg*rscale}
Cf3 vcasf vdd {1p*cscale}
```

with the copy branch, the low segment's reference and the upper units on vbpf, the base on
vbasef and its cascode on vcasf. The corners lie at 80 and 160 kHz. Attempt 4 never reached
the product's netlists, for the reason given under Outcome below.

### Stand-alone figures

These come from short ngspice decks (not project benches) run on 22 December 2026 against the
cells of this revision: the ring with its pair loads at band 32 and mid code, and bias and DAC
alone with vring held at its ring value. The static sensitivity is that of attempt 3 (the
filters carry no DC current), measured from a supply ramp at vdd and at 1.01 vdd. The step
response comes from runs started at the operating point, with vdd stepped by +1 % at 5 ns.
At ff the operating point did not converge, so that run started from the ramp with the filter
nodes set by .ic from an operating point of bias and DAC alone, which left the ring 1.8 % fast
and drifting by -0.27 % over 100 ns, and only its first figure is given.

| Quantity | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| Ring frequency, %/% of vdd, static, this revision | 0.654 | 0.954 | 1.511 |
| Ring frequency, %/% of vdd, static, attempts 3 and 4 | 0.202 | 0.379 | 0.208 |
| Ring change 1 to 6 ns after a +1 % step, attempt 4 | +0.107 % | +0.154 % | +0.111 % |
| Ring change 10 to 20 ns after the step, attempt 4 | +0.103 % | +0.141 % | |
| Ring change 95 to 105 ns after the step, attempt 4 | +0.107 % | +0.141 % | |
| Ring change 1 to 6 ns and 95 to 105 ns after the step, this revision | +0.647, +0.640 % | | |
| Supply current of ring and feed, attempt 4 | 1.143 mA | 0.936 mA | 1.492 mA (attempt 3) |
| Supply current of ring and feed, this revision | 1.104 mA | 0.901 mA | 1.541 mA |

With the filters the fast part of a step (the DAC's output conductance and vring) is half the
static figure at tt and 40 % of it at ss. The slow part follows at the filters' pace (about
2 µs), which the tracking integrator can follow.

The noise was read from .noise of the DAC's output current into the held vring at tt (mid
code, 100 kHz to 1 GHz). Relative to the DC current, at 30 MHz it was 1.29e-7 per root hertz
for this revision, 2.55e-7 for attempt 3 and 1.29e-8 for attempt 4. Weighted by the ring's
1/f² and the injection's high-pass at 30 MHz over 1 to 200 MHz, attempt 4 gives 6.4 times
less than this revision and attempt 3 twice as much. Scaled from the model bench's 2.51 ps for
this revision's DAC and bias term, that puts attempt 3 near 5 ps, past the fallback jitter
row, and attempt 4 near 0.4 ps, most of it the base device's own noise, which rises towards 1 MHz. This is a scaled
estimate from a stand-alone .noise deck, not the model bench's budget. With only vbp and the
base gate filtered the figure at 30 MHz was 6.9e-8, because the copy branch's diode then
reached the ring through the cascode's gate.

### Power-up with a settling switch

An 8-fin slvt nMOS across each filter resistor, its gate held high for the first 100 ns after
a 1 ns supply ramp, was tried on bias and DAC alone with vring held. The DAC current came
within 1 % of its final value at 97 ns at tt and 48 ns at ff, and within 0.1 % at 239 ns at tt
(after a step when the switch opened) and 61 ns at ff. At ss it reached only 0.28 mA of about
0.69 mA by 400 ns. The capacitors to vdd start with vdd on the gate lines, so the mirrors have
no gate drive until the lines are pulled down, and the only pull-down on vbp is the follower's
sink (Nfs), a few microamperes. The switch needs a pull-down of its own, or the sequencer must
wait about ten time constants at ss, before the first band search.

### Attempt 3 on the routing of one pair a pulse

The loop bench was run at ss on attempt 3's netlists with the codes searched in the same run
(band 9, fine 561, 2.90002 GHz), on a copy of this revision's benches (`signoff sim loop` on
22 December 2026, 29/4 with one pair a pulse). The model settling runs locked (-0.77 and
-0.53 ppm, 0.54 and 0.66 ps), but the bench stopped before its rows: the transistor run
started in lock did not settle within its 21 cycles, because the pattern moved by -4.3 ps at
cycle 17 against the 1.42 ps allowed. Its decisions stayed late from cycle 12 to 22 and the
fine code stepped once by one LSB at cycle 16. The phase response of A alone gave a decision
bracket of +3.53 to +6.53 ps, β of 0.435 and 0.377 at its ends (0.466 and 0.431 for this
revision) and a lock range of 0.567 %. Its aimed pulses landed up to 10.8 ps from their
targets, so the bracket ends rest on a coarser fit than this revision's.

vring recovers from a pulse as fast with attempt 3 as with this revision's feed. In a copy of the A-alone phase run
with vring written out, each pulse dipped the mean of vring by 2.0 to 2.7 mV for one ring
period, with attempt 3 as with this revision's feed, and it was back within 0.1 mV in the next
period. The cause of the late decisions and of the slow quarter β at ss with attempt 3 is not
found yet.

### Outcome

Attempt 4 removes the three causes, brings the static sensitivity to 0.20, 0.38 and 0.21 %/%,
halves the fast part of a step, and cuts the feed's noise about sixfold on stand-alone decks,
but it is not in the product for two reasons. Every bench starts its transient from a supply
ramp and measures from 0.5 ns after it, so 2 µs filters would leave the DAC without gate drive
for the whole of every run, and an .ic on the filter nodes leaves a drift of tenths of a
percent. The benches must first start from the feed's operating point, and the filters need a
settling switch that charges them within the sequencer's wait at ss. The loop at ss on
attempt 3 must also settle before the feed changes. supply_sensitivity, jitter_feed_fallback
and jitter_feed_quarter stay on the pending list with these figures.

## Attempt 5

Attempt 5 puts attempt 4 into the product: attempt 3's bias and cascoded DAC base, with a low-pass
filter on each gate line that the DAC takes from the feed (vbp to vbpf through 1 MΩ and 2 pF,
vbase to vbasef through 1 MΩ and 2 pF, vcas to vcasf through 1 MΩ and 1 pF, each capacitor to
vdd). The transistor benches hold all three filter nodes at their lines through ideal copies for
their first 3 ns, as they held vbpf before, and the control logic's 16,384-cycle power-up wait
covers the charge. The start-up transistor Nst is one fin instead of four: with four, the feed
bench's transient at ff failed 0.76 ns into the supply ramp (time step too small at xbias.pa),
because the kick pulled vbp down by 0.35 V in 30 ps. With one fin the bias still settles about
0.2 ns after the ramp at every corner (start-up bench, vbp_settle_ns 0.16, 0.22 and 0.13 ns).
The bias and the DAC have 14 more devices than the previous revision's.

### Figures

Every figure below comes from `signoff sim signoff/ocafracmult.toml BENCH --corner CORNER` on
the product's netlists of this attempt (commits 4f97567 and 69bef1b), run one bench and one
corner at a time on 23 December 2026 while other benches shared the machine.

| Row or figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Bench |
|---|---|---|---|---|---|
| supply_sensitivity, %/% | 0.202 | 0.379 | 0.207 | at most 0.8 | bands |
| band_low, GHz | 0.995 | 0.696 | 1.510 | at most 2.4 | bands |
| band_high, GHz | 6.526 | 5.606 | 7.635 | at least 4.0 | bands |
| band_overlap, % | 45.7 | 40.1 | 50.7 | at least 10 | bands |
| band_search, % | 2.16 | 0.74 | 2.82 | at least 0 | bands |
| smallest fine range, % of f | 12.8 | 14.1 | 10.5 | | bands |
| feed_settle, µs | 19.4 | 27.4 | 12.2 | at most 40.96 | feed |
| static change of a 1 % supply step in the feed's resistor current, % | 0.222 | 0.425 | 0.244 | | feed |
| share of it 10 ns after the step | 0.47 | 0.31 | 0.61 | | feed |
| share of it 100 ns after the step | 0.50 | 0.34 | 0.65 | | feed |
| ring_start_latched, ring_start_ramp | 1, 1 | 1, 1 | 1, 1 | at least 1 | startup |
| holdover, % | | | 0.376 | at most 2 | holdover |

The DAC current into vring held at 0.40 V at band 32 and mid code (a DC deck of bias and DAC
alone, not a project bench) is 0.816, 0.651 and 1.050 mA at tt, ss and ff, against 0.789,
0.631 and 1.125 mA for the previous revision, within 7 % at every corner.

### Loop at ss, and attempt 3's unsettled run

The loop bench at ss first failed as attempt 3 had: its transistor run started in lock did not
settle within 21 cycles (the pattern moved by -5.08 ps at cycle 17). The cause was the run's
start, not the feed (Design failures, section Loop start aimed one edge before the first
pulse). The tracking RTL holds mid-scale until the first injected edge, and at the new ss code
mid-scale runs the ring 0.7 % slow, so the first pulse met the ring about 17 ps late of its aim
and the capture with both pairs took ten cycles instead of four. With the start aimed at the
strobe of the first injected edge, the run at ss settles (the pattern moved by 1.35 ps against
1.48 ps allowed) and follows the model within 5.05 %. No edge jump every fourth cycle is seen
after the step, and the agreement at ss is 5.05 % against attempt 3's 34.7 %.

| Row (loop bench) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| lock_quarter, ppm | 0.529 | 0.702 | 0.638 |
| lock_quarter_wander, ps | 0.543 | 0.707 | 0.385 |
| model_agreement, % | 4.84 | 5.05 | 8.74 |
| loop_lock_count, loop_lock_correction | 0, 1 | 0, 1 | 0, 1 |
| decision_margin, ps | 13.37 | 23.05 | 17.80 |
| beta_quarter | 0.519 | 0.374, missed | 0.618 |
| lock_range_quarter, % | 0.614 | 0.513 | 0.713 |
| injection_pull, % | -0.147 | -0.040 | -0.186 |
| spur_quarter_schematic, dBc | -42.41 | -43.59 | -38.87 |

These come from `signoff sim` of the loop bench at each corner on commit 74c0ef7's benches (tt
and ss) and on the working tree before it with the same circuits (ff). β at ss moves from 0.381
on the previous bias to 0.374, which stays on the pending list with the injection strength.

### Other benches on the new feed

| Row | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Bench |
|---|---|---|---|---|
| model_lock_fallback, ppm | 1.00 | 0.44 | 0.57 | model |
| model_search_lands, % | 0.299 | 0.257 | 0.103 | model |
| jitter_fallback, jitter_quarter, ps | 0.621, 0.632 | | | model (estimate from sensitivities and device noise) |
| jitter_feed_fallback, jitter_feed_quarter, ps | 0.376, 0.368 | | | model (estimate) |
| model_lock_preset, ppm | 4.97 | 0.63 | 0.71 | fallback_lock |
| holdover, % | 0.309 | 0.414 | 0.376 (0.4205 at 2x) | holdover |
| spur_quarter, dBc | -42.1 | -51.1 | -41.5 | spur |
| mux_min_pulse, % and mux_events_seen | 48.4, 7 | 48.4, 7 | 46.6, 7 | mux |
| power_analog, mW | 0.949 | | | power |

The DAC and bias term of the jitter estimate rises from 0.28 to 0.38 ps, still inside its 0.5 ps
row. Most of it is the cascoded base's own noise, which no filter reaches. The whole sign-off
of the clean clone gives every row at every corner (datasheet, section Results).

### Crossings

The bands, ring and start-up benches ran again at the four crossings (doc/crossings.md). The
supply sensitivity is 0.205, 0.316, 0.727 and 0.223 %/% at slow_cold, fast_hot_low,
slow_fast_passives and fast_slow_passives, against 1.057, 0.879, 1.251 and 1.672 before, so the
row now passes at every crossing. band_overlap at fast_slow_passives falls from 40.5 to 7.37 %,
between bands 0 and 1 near 6 GHz, because the cascoded base carries more of the ring current
at ff and the fine DAC's share of f falls there (10.5 % at the ff corner). That miss stands on the
pending list.

### The unary DAC on the new bias

The unary DAC cell takes its reference from vbp, so the bias cell's mismatch scales all of it.
The supply-insensitive bias sets vbp with a two-fin pmos stack in weak inversion, and at ff the
dac bench gives a gain spread of 25.9 % sigma over its 30 seeds. The tracking steps of each seed
stay within 0.53 to 1.48 of that seed's own mean, but against the nominal step the smallest
and largest are -0.110 and 2.309 at ff, past their rows, which the previous bias met there.
tt and ss still meet them (0.125 and 1.883 at tt, 0.434 and 1.570 at ss). The unary DAC is not
in the product, and a bias mirror that matches better or a segment reference of its own is
left to the DAC's own work. At ff the bench also needed the bias's own operating point as a
nodeset, and a 1 GΩ shunt for a guess at several seeds, to converge at all (Design failures,
section DAC bench operating points at ff on the new bias).

### Outcome

Attempt 5 is in the product. supply_sensitivity is met at every corner and at every crossing,
the holdover margin at ff grows from 0.35 % to 1.62 % (1.58 % at twice the wire load), and every
other row that the product met before is met again on the loop, model, holdover, spur,
fallback lock, mux and power benches as far as they were run above, apart from the unary
DAC's step rows at ff, which are listed.
