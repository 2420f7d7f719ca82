# Random jitter in fallback

The noise budget of the model bench (model/noise.py) estimates the random jitter from 1 to
200 MHz at the typical corner from the ring's impulse sensitivity (charge kicks in a transistor
transient) and the device noise from .noise at 16 bias points of the cycle, shaped by the
injection's measured per-cycle correction. Its first run on the product's circuits gave 3.770 ps
in fallback at 3.2 GHz against the specification's 3.0 ps, and 3.801 ps in quarter mode at
2.9 GHz against 4.5 ps (`signoff sim signoff/ocafracmult.toml model --corner tt_0p70v_25c`,
estimate from sensitivities and device noise).

| Source, fallback at 3.2 GHz | ps rms | Budget |
|---|---|---|
| Ring devices | 0.371 | 1.8 |
| DAC and bias | 3.744 | 0.5 |
| Tap and output buffers | 0.116 | 0.3 |
| Injection path | 0.153 | 0.5 |
| Reference (-150 dBc/Hz at 400 MHz, times N) | 0.137 | 0.2 |
| Total | 3.770 | 2.0 |

Of the DAC and bias term, 3.73 ps comes from the bias devices and 0.31 ps from the DAC's own
devices. The bias runs its branches at about 11 µA, and the DAC base and upper units copy vbp
into the ring's 0.8 mA, a current gain of about 70. vbp carries nothing but the gates it
drives, so the copied noise stays flat well above the injection's high-pass corner (about
30 MHz at β 0.46), where the injection removes little of it.

## Attempt 1: the bias at eight times its current

Every device of the beta multiplier was made eight times wider and its resistor an eighth, which
keeps vbp and the ring current at typical and cuts the gain to about 9. The model bench at
typical then gave 1.372 ps in fallback and 1.360 ps in quarter mode, with 1.25 ps left from the
bias (estimate, same bench). The start-up leak out of vbp at ff (1.85 µA) became a smaller share
of the branch, so the fast corner's ring ran about 3 % slower at the same codes, and the codes
bench gave new preset codes for 29/4 at every corner (band 14, fine 299 at tt; band 9, fine 499
at ss; band 27, fine 475 at ff).

The other benches at the new presets gave:

| Bench, corner | Figure | First cut | Attempt 1 |
|---|---|---|---|
| holdover, ff | holdover.error_pct | 2.184 % | 1.741 % |
| holdover, ff | supply_sens | 1.576 %/% | 1.202 %/% |
| loop, ff | model_agreement, worse end | 14.5 % | 40.1 % (early end, 9.2 % at the late end) |
| loop, ff | decision bracket | 6.9 ps | 9.7 ps |
| loop, ss | beta_quarter, worse end | 0.418 | 0.300 |
| model, ss | drift run wander | 0.73 ps | 241 ps (the drift run slipped) |
| startup, every corner | ring_start_ramp, ring_start_latched | 1, 1 | 1, 1 |

Only vbp's impedance changed at typical, where the ring current stayed within 0.02 %, so the
likely cause is the coupling of the injection's disturbance of vring into the ring current
through the DAC's gate-drain capacitance, which a vbp eight times stiffer no longer lets through.
No separate run has checked that. model_agreement is a row once met, so the attempt was not
kept.

## Attempt 2: the bias at twice its current

A branch current of twice the first cut's (every beta-multiplier device twice as wide, the
resistor halved) leaves vbp half as stiff as attempt 1 made it. The model bench at typical gave
2.566 ps in fallback and 2.560 ps in quarter mode (estimate from sensitivities and device noise),
with 2.50 ps from the bias devices, so the row is met by 0.43 ps. The codes bench gave the preset
codes band 14, fine 298 at tt, band 9, fine 499 at ss and band 29, fine 519 at ff. At those codes
the loop bench at ff gave a model agreement of 9.4 % (worse end) and a quarter β of 0.630, the
holdover bench at ff 2.070 % with a supply sensitivity of 1.502 %/%, and the model bench at ss a
drift-run wander of 0.67 ps. This attempt is the product's bias. A decoupled vbp remains the
larger repair and comes with the supply-insensitive feed.
