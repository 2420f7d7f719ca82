* Ring start-up from a supply ramp and from the latched state
.include $ROOT/spice/ring.sp

* Supplies: one ramps from zero, one is up from the start
Vdd vdd 0 {vdd}
Vramp vramp 0 PWL(0 0 1n {vdd})
Vss vss 0 0

* Codes: slowest band, mid fine code (fine is active low at the DAC)
Vb0 b1 0 {vdd}
Vb0r b1r 0 PWL(0 0 1n {vdd})
Vf0 f0 0 0
Vf1 f1 0 {vdd}
Vf0r f0r 0 0
Vf1r f1r 0 PWL(0 0 1n {vdd})
Voff off 0 0

* Ring held in the latched state at power-up: even nodes high, odd nodes low
xlatched b1 b1 b1 b1 b1 b1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f0
+ off off off off off off off q0 q1 q2 q3 q4 q5 tap vdd vss ring
Ctl tap vss {1.5f*cscale}

* Ring powered by the ramp from all nodes at zero
xramp b1r b1r b1r b1r b1r b1r f1r f1r f1r f1r f1r f1r f1r f1r f1r f0r
+ off off off off off off off r0 r1 r2 r3 r4 r5 tapr vramp vss ring
Ctr tapr vss {1.5f*cscale}

* DAC gate filters held at their lines until 3 ns, as after the sequencer's power-up wait. The 1 ns
* ramp lets the copy's 100 Ohm through, and 10 Ohm doubles the deck's time.
Vfeed feed_hold 0 PWL(0 1 3n 1 3.01n 0)
.model feed_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
Efeed_latched feed_latched 0 xlatched.vbp 0 1
Sfeed_latched feed_latched xlatched.xdac.vbpf feed_hold 0 feed_switch
Efeedb_latched feedb_latched 0 xlatched.xdac.vbase 0 1
Sfeedb_latched feedb_latched xlatched.xdac.vbasef feed_hold 0 feed_switch
Efeedc_latched feedc_latched 0 xlatched.xdac.vcas 0 1
Sfeedc_latched feedc_latched xlatched.xdac.vcasf feed_hold 0 feed_switch
Efeed_ramp feed_ramp 0 xramp.vbp 0 1
Sfeed_ramp feed_ramp xramp.xdac.vbpf feed_hold 0 feed_switch
Efeedb_ramp feedb_ramp 0 xramp.xdac.vbase 0 1
Sfeedb_ramp feedb_ramp xramp.xdac.vbasef feed_hold 0 feed_switch
Efeedc_ramp feedc_ramp 0 xramp.xdac.vcas 0 1
Sfeedc_ramp feedc_ramp xramp.xdac.vcasf feed_hold 0 feed_switch

.ic v(xlatched.p0)=0.4 v(xlatched.p2)=0.4 v(xlatched.p4)=0.4 v(xlatched.p6)=0.4
+ v(xlatched.p8)=0.4 v(xlatched.p10)=0.4 v(xlatched.p1)=0 v(xlatched.p3)=0
+ v(xlatched.p5)=0 v(xlatched.p7)=0 v(xlatched.p9)=0 v(xlatched.p11)=0
+ v(xlatched.vring)=0.4

.tran 1p 6n 0 3p uic

.control
run
* Swing of pair 0 over the last 2 ns; a latched or dead ring shows none
let latched_pair = v(xlatched.p0) - v(xlatched.p6)
let ramp_pair = v(xramp.p0) - v(xramp.p6)
meas tran latched_pp pp latched_pair from=4n to=6n
meas tran ramp_pp pp ramp_pair from=4n to=6n
let latched_ok = latched_pp gt 0.3
let ramp_ok = ramp_pp gt 0.3
echo "ring_swing_latched_v = $&latched_pp"
echo "ring_swing_ramp_v = $&ramp_pp"
echo "ring_starts_latched = $&latched_ok"
echo "ring_starts_ramp = $&ramp_ok"

* Settling of vbp after the ramp, to within 0.5 mV of its mean over the last 2 ns
meas tran vbp_final avg v(xramp.vbp) from=4n to=6n
let vbp_error = abs(v(xramp.vbp) - vbp_final)
meas tran vbp_settled when vbp_error=0.5m fall=last
let vbp_settle_ns = (vbp_settled - 1n) * 1e9
echo "vbp_final_v = $&vbp_final"
echo "vbp_settle_ns = $&vbp_settle_ns"
quit
.endc
.end
