# Random jitter estimate

The random jitter of the multiplier is an estimate from simulated sensitivities and device noise. ngspice devices are silent in transient, so no transient run shows random jitter, and the jitter of a noiseless run is never given as random jitter. The model bench makes the estimate at the typical corner (tt_0p70v_25c) alone, where the rows jitter_fallback and jitter_quarter are judged, and prints it as `jitter_fallback_ps` (fallback at 8, 3.2 GHz) and `jitter_quarter_ps` (quarter mode at 29/4, 2.9 GHz), integrated from 1 to 200 MHz. The code is in model/noise.py. At ss and ff the bench skips it and says so.

## Method

The ring runs free at the codes of each target, taken from the bench's own tuning table: the fallback codes come from the characterisation, and the quarter codes from the model's band line, whose frequency a short free run measures on transistors.

1. One transient of the ring with its pair loads, bias, DAC and capacitor banks (the deck of the bands bench) takes 26 short current pulses (3 ps triangles). Seventeen put 1 fC into p0, four put 2 fC into p0 a whole number of cycles after a 1 fC kick at the same phase, which checks that the shift is linear in the charge, and five put 4 fC into vring. Kicks lie 3 to 5 cycles apart at phases spread by the golden ratio. The shift of each kick is read from the twelve pair crossings on both sides of it, on lines of one period fitted to the unkicked cycles before and after, and gives the ISF in rad/C. The trapezoidal step is a 200th of a cycle.
2. In 16 operating points of one unkicked cycle, every ring node and vring are held at their transient voltages by grounded sources. A 1 ohm CCVS reads the current through the holder of p0 and of vring as a voltage, and .noise (default sparse solver, 1 MHz to 20 GHz) gives each device's contribution, split by ngspice into its flicker part and the rest.
3. The phase PSD of each device is

   S_phi(df) = [ (mean Gamma sqrt(S_w(df)))^2 + (mean Gamma sqrt(S_f(df)))^2 + mean(Gamma^2 S_w(f0)) - (mean Gamma sqrt(S_w(f0)))^2 ] / (2 pi df)^2

   with one-sided PSDs and the means taken over the cycle. For a white PSD that is flat to the carrier this is the usual mean(Gamma^2 S_w) + (mean Gamma sqrt(S_f))^2. The DAC and bias noise rolls off below the carrier, so its own density at the offset is used near DC. A ring device between p0 and vring is weighted by the difference of the two ISFs, since its current leaves one node and enters the other. The ISF and device noise of p0 stand for all twelve nodes, which the ring's symmetry puts 30 degrees apart. The SSB phase noise is L = S_phi / 2.
4. The tap buffer of pair 0, the output buffer and the leading edge of the injection path (pulse_gen and the pair-0 selector and switch driver) are taken stage by stage. Each stage's input is held where its output crosses vdd/2, and the output noise of its own devices over its slew in a transient with real edges gives edge jitter, read once a cycle (once a reference cycle for the injection path).
5. The reference has an assumed white floor of -150 dBc/Hz at 400 MHz, raised by 20 log10 N.
6. The injection corrects the ring by beta each reference cycle, beta being the transistor measurement of the same run (fallback_beta for A alone, and the slope of A alone added at both pairs for A and B together, which model_beta_quarter is matched to). Ring and DAC noise are high-passed by H(z) = (1 - 1/z) / (1 - (1 - beta)/z), the reference and the injection path low-passed by beta / (1 - (1 - beta)/z), with z = exp(j 2 pi df / 400 MHz). The buffers follow the ring unshaped.

The tracking integrator (about 1 MHz) sits at the lower edge of the band and is not included. The log names every other source that is left out: the trailing edge of the injection pulse, the reference receiver, clk_mux and the divider, the band drivers' flicker, supply noise, and the change of the ISF while the pulse is on.

## Results

The figures below come from the model (ISF kicks and .noise on the schematic) in the model bench
at tt_0p70v_25c on the supply-insensitive bias (`signoff sim signoff/ocafracmult.toml model
--corner tt_0p70v_25c` on commit 69bef1b, 23 December 2026), with β of 0.454 for A alone and
0.476 for A and B from the same run. They are rms over 1 to 200 MHz, in ps, against the
budgeted terms.

| Source | Fallback, 3.2 GHz | Budget | Quarter, 2.9 GHz | Budget |
|---|---|---|---|---|
| Ring devices | 0.44 | 1.8 | 0.46 | 2.5 |
| DAC and bias | 0.38 | 0.5 | 0.37 | |
| Tap and output buffers | 0.12 | 0.3 | 0.12 | |
| Injection path | 0.15 | 0.5 | 0.15 | |
| Reference | 0.14 | 0.2 | 0.14 | |
| Total | 0.62 | 2.0 | 0.63 | 2.7 |

Both totals meet their limits (3.0 ps in fallback, 4.5 ps in quarter mode and the 4.0 ps
stretch) with a wide margin. Each of the DAC's three gate lines (vbp, the base's gate and the
cascode's gate) reaches the DAC through 1 MΩ and 1 or 2 pF to vdd, corners of 80 and 160 kHz
far below the injection's 30 MHz, so the bias devices give 0.08 ps of the DAC and bias term
and the DAC's own devices 0.37 ps. The rows jitter_feed_fallback and jitter_feed_quarter judge
this term against 0.5 ps and give 0.376 and 0.368 ps. Most of it is the cascoded base's own
noise, which no filter reaches. The previous bias, with one slvt base on vbpf, gave 0.281 and
0.279 ps (clean clone of commit df8618b), and before the filter the term was 2.514 and 2.58 ps
(clean clone of commit d64e2a6), 2.50 and 2.56 ps of it from the bias devices.

In the same run the kicks were linear within 2 % (2 fC against 1 fC at the same phase, in both
modes). At 3.2 GHz the ISF of p0 ran from -0.44e13 to 2.71e13 rad/C with a mean of 0.95e13
rad/C, so flicker near the carrier is weighted strongly, and the ISF of vring was flat at
1.76e13 rad/C, which is the ring's frequency gain of about 2.8 GHz/mA.

## Plot

![Phase noise by source](plots/phase_noise.png)

The plot is generated by tools/plots.py from the noise_budget.json that the model bench writes into its run folder at tt. To redraw it from your own run, type

```
python3 tools/plots.py phase-noise build/sim-model-tt/spec/model/tt_0p70v_25c
```
