* Sampler kickback on the ring
.include $ROOT/spice/ring.sp

* supplies
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* codes: band 14, fine 295, 2.8 to 2.9 GHz at typical
* Fine is active low at the DAC, band and injection are active high.
Vhigh high 0 {vdd}
Voff off 0 0

* strobe drivers, close to the product's in strength
* Two x3 inverters stand in for the 18-fin set device of the strobe latch. Ring b gets the same
* driver with its input held low, so both rings carry the same strobe load.
* Each gap is 1 ns plus a growing step (37, 74, 111 ... ps), so that the six strobes meet the
* ring at spread phases whatever its frequency.
Vstrobe strobe_in 0 PWL(0 0 1.500n 0 1.520n {vdd} 2.000n {vdd} 2.020n 0 2.537n 0
+ 2.557n {vdd} 3.037n {vdd} 3.057n 0 3.611n 0 3.631n {vdd} 4.111n {vdd} 4.131n 0 4.722n 0
+ 4.742n {vdd} 5.222n {vdd} 5.242n 0 5.870n 0 5.890n {vdd} 6.370n {vdd} 6.390n 0 7.055n 0
+ 7.075n {vdd} 7.555n {vdd} 7.575n 0)
Xpre vss vdd strobe_in strobe_a_n INVx1_ASAP7_75t_R
Xdrv1 vss vdd strobe_a_n strobe_a INVx3_ASAP7_75t_R
Xdrv2 vss vdd strobe_a_n strobe_a INVx3_ASAP7_75t_R
Cstrobe_a strobe_a vss {cwire}
Xpre_b vss vdd off strobe_b_n INVx1_ASAP7_75t_R
Xdrv1_b vss vdd strobe_b_n strobe_b INVx3_ASAP7_75t_R
Xdrv2_b vss vdd strobe_b_n strobe_b INVx3_ASAP7_75t_R
Cstrobe_b strobe_b vss {cwire}

* ring a is strobed, ring b is not
xa off high high high off off off off high high off off high high off high
+ off off off off off off strobe_a qa0 qa1 qa2 qa3 qa4 qa5 tapa vdd vss ring
xb off high high high off off off off high high off off high high off high
+ off off off off off off strobe_b qb0 qb1 qb2 qb3 qb4 qb5 tapb vdd vss ring
Ctapa tapa vss {1.5f*cscale}
Ctapb tapb vss {1.5f*cscale}

* DAC gate filters held at their lines until 3 ns, as after the sequencer's power-up wait
Vfeed feed_hold 0 PWL(0 1 3n 1 3.01n 0)
.model feed_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
Efeed_xa feed_xa 0 xa.vbp 0 1
Sfeed_xa feed_xa xa.xdac.vbpf feed_hold 0 feed_switch
Efeedb_xa feedb_xa 0 xa.xdac.vbase 0 1
Sfeedb_xa feedb_xa xa.xdac.vbasef feed_hold 0 feed_switch
Efeedc_xa feedc_xa 0 xa.xdac.vcas 0 1
Sfeedc_xa feedc_xa xa.xdac.vcasf feed_hold 0 feed_switch
Efeed_xb feed_xb 0 xb.vbp 0 1
Sfeed_xb feed_xb xb.xdac.vbpf feed_hold 0 feed_switch
Efeedb_xb feedb_xb 0 xb.xdac.vbase 0 1
Sfeedb_xb feedb_xb xb.xdac.vbasef feed_hold 0 feed_switch
Efeedc_xb feedc_xb 0 xb.xdac.vcas 0 1
Sfeedc_xb feedc_xb xb.xdac.vcasf feed_hold 0 feed_switch

* same start for both rings
.ic v(xa.p0)=0.3 v(xa.p6)=0 v(xa.p1)=0.25 v(xa.p7)=0.05
+ v(xa.p2)=0.15 v(xa.p8)=0.15 v(xa.p3)=0.05 v(xa.p9)=0.25
+ v(xa.p4)=0.05 v(xa.p10)=0.25 v(xa.p5)=0.15 v(xa.p11)=0.15
+ v(xb.p0)=0.3 v(xb.p6)=0 v(xb.p1)=0.25 v(xb.p7)=0.05
+ v(xb.p2)=0.15 v(xb.p8)=0.15 v(xb.p3)=0.05 v(xb.p9)=0.25
+ v(xb.p4)=0.05 v(xb.p10)=0.25 v(xb.p5)=0.15 v(xb.p11)=0.15

.tran 1p 8.3n 0 2p uic
.options method=trap

.control
run

* stop on a run that ended early
let tend = time[length(time)-1]
if tend lt 8.29e-9
  echo "error: the run ended at $&tend s"
  quit 1
end
let vhalf = v(vdd)[length(time)-1]/2

* pair-0 crossings of both rings, both directions, by index
let pair_a = v(xa.p0) - v(xa.p6)
let pair_b = v(xb.p0) - v(xb.p6)
let cross_a = vector(120)
let cross_b = vector(120)
let count = 0
let n = 1
let last = 0
let half = 0
while (n le 120) and (last + 1.5*half lt tend)
  let ca = -1
  let cb = -1
  meas tran ca when pair_a=0 cross=$&n
  meas tran cb when pair_b=0 cross=$&n
  if (ca lt 0) or (cb lt 0)
    echo "error: crossing $&n not found"
    quit 1
  end
  let cross_a[n-1] = ca
  let cross_b[n-1] = cb
  if n gt 1
    let half = ca - last
  end
  if cb gt ca
    let last = cb
  else
    let last = ca
  end
  let count = n
  let n = n + 1
end
if count lt 20
  echo "error: only $&count crossings"
  quit 1
end
let shift = cross_a - cross_b

* shift added by each strobe edge, read on the first crossing 50 ps or more after it
let worst = 0
let worst_rise = 0
let worst_fall = 0
let side = 0
while side lt 2
  let k = 1
  while k le 6
    let te = -1
    if side eq 0
      meas tran te when v(strobe_a)=$&vhalf rise=$&k
    else
      meas tran te when v(strobe_a)=$&vhalf fall=$&k
    end
    if te lt 0
      echo "error: strobe edge $&k not found"
      quit 1
    end
    let before = -1
    let after = -1
    let i = 0
    while i lt count
      if cross_a[i] lt te
        let before = i
      end
      if (after lt 0) and (cross_a[i] gt te + 50e-12)
        let after = i
      end
      let i = i + 1
    end
    if (before lt 0) or (after lt 0)
      echo "error: no crossing around strobe edge $&k"
      quit 1
    end
    let kick = (shift[after] - shift[before])*1e12
    let phase = (te - cross_a[before])*1e12
    echo "strobe $&k edge $&side: $&phase ps after a crossing, kick $&kick ps"
    if abs(kick) gt worst
      let worst = abs(kick)
    end
    if (side eq 0) and (abs(kick) gt worst_rise)
      let worst_rise = abs(kick)
    end
    if (side eq 1) and (abs(kick) gt worst_fall)
      let worst_fall = abs(kick)
    end
    let k = k + 1
  end
  let side = side + 1
end

* frequency of the unstrobed ring
let ring_f_ghz = (count - 1)/2/(cross_b[count-1] - cross_b[0])/1e9
echo "kick_ring_f_ghz = $&ring_f_ghz"
echo "kick_rise_ps = $&worst_rise"
echo "kick_fall_ps = $&worst_fall"
echo "strobe_kick_ps = $&worst"
quit
.endc
.end
