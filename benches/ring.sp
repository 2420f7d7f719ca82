* Ring pair duty cycle at mid band and mid code
.include $ROOT/spice/ring.sp

* Supply ramp
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* Codes: band 32, fine 512 (fine is active low at the DAC), injection and strobe off
Vhigh high 0 {vdd}
Voff off 0 0
xring off off off off off high high high high high high high high high high off
+ off off off off off off off q0 q1 q2 q3 q4 q5 tap vdd vss ring
Ctap tap vss {1.5f*cscale}

* DAC gate filters held at their lines until 3 ns, as after the sequencer's power-up wait
Vfeed feed_hold 0 PWL(0 1 3n 1 3.01n 0)
.model feed_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
Efeed_xring feed_xring 0 xring.vbp 0 1
Sfeed_xring feed_xring xring.xdac.vbpf feed_hold 0 feed_switch
Efeedb_xring feedb_xring 0 xring.xdac.vbase 0 1
Sfeedb_xring feedb_xring xring.xdac.vbasef feed_hold 0 feed_switch
Efeedc_xring feedc_xring 0 xring.xdac.vcas 0 1
Sfeedc_xring feedc_xring xring.xdac.vcasf feed_hold 0 feed_switch

* Pair 0 apart, the rest near mid swing, so the ring starts at once
.ic v(xring.p0)=0.3 v(xring.p6)=0 v(xring.p1)=0.25 v(xring.p7)=0.05
+ v(xring.p2)=0.15 v(xring.p8)=0.15 v(xring.p3)=0.05 v(xring.p9)=0.25
+ v(xring.p4)=0.05 v(xring.p10)=0.25 v(xring.p5)=0.15 v(xring.p11)=0.15

.tran 1p 8n 0 3p uic

.control
run

* Duty cycle of every pair over three periods after 2.5 ns
let worst = 0
let k = 0
while k lt 6
  let m = k + 6
  set first = "$&k"
  set second = "$&m"
  let pair = v(xring.p$first) - v(xring.p$second)
  let high = pair gt 0
  meas tran t_start when pair=0 rise=1 td=2.5n
  meas tran t_stop when pair=0 rise=4 td=2.5n
  meas tran duty avg high from=$&t_start to=$&t_stop
  let duty_pct = duty * 100
  echo "pair $&k duty $&duty_pct %"
  if abs(duty_pct - 50) gt worst
    let worst = abs(duty_pct - 50)
  end
  let k = k + 1
end

* Frequency and swing of pair 0
let pair0 = v(xring.p0) - v(xring.p6)
meas tran t_first when pair0=0 rise=1 td=2.5n
meas tran t_last when pair0=0 rise=4 td=2.5n
let ring_f_ghz = 3 / (t_last - t_first) / 1e9
meas tran ring_pp pp pair0 from=$&t_first to=$&t_last
echo "ring_f_ghz = $&ring_f_ghz"
echo "ring_swing_v = $&ring_pp"
echo "duty_error_pct = $&worst"
quit
.endc
.end
