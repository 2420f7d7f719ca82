tap_buf bench: swing and duty at 4.4 GHz, power at 4 GHz

* supplies, the buffer on its own rail for power
Vdd vdd 0 {vdd}
Vtap vtap 0 {vdd}
Vss vss 0 0

* ring pair, 0 to vring with 30 ps edges, through the ring's source impedance
.param vring=0.4 freq=4.4e9 edge=30p
.param period={1/freq} rsource=1k csource=1f
Vp sp 0 PULSE(0 {vring} 0 {edge} {edge} {period/2-edge} {period})
Vn sn 0 PULSE({vring} 0 0 {edge} {edge} {period/2-edge} {period})
Rp sp inp {rsource*rscale}
Rn sn inn {rsource*rscale}
Cp inp vss {csource*cscale}
Cn inn vss {csource*cscale}

* buffer with the divider and mux load
Xtap inp inn out vtap vss tap_buf
Cload out vss {1.5f*cscale}
Cwire out vss {cwire}
* The load's output needs its wire too. With the output wire alone the ff run's step
* collapsed on the input at 0.26 ns.
Cwire_load loadout vss {cwire}
Xload vss vdd out loadout INVx2_ASAP7_75t_R

.tran 1p 6n 0 2p
.options method=trap

.control
let ncycles = 12

* run at 4.4 GHz for swing and duty
run
let vhalf = v(vdd)[0]/2
let vfull = v(vdd)[0]
let tper = 1/4.4e9
let worst_high = 2*vfull
let worst_low = -vfull
let duty_sum = 0
let i = 0
while i lt ncycles
  let tstart = 3e-9 + i*tper
  meas tran trise when v(out)=$&vhalf rise=1 td=$&tstart
  let tfall = trise
  meas tran tfall when v(out)=$&vhalf fall=1 td=$&trise
  let tnext = trise + tper
  let vtop = 0
  let vbottom = vfull
  meas tran vtop max v(out) from=$&trise to=$&tfall
  meas tran vbottom min v(out) from=$&tfall to=$&tnext
  if vtop lt worst_high
    let worst_high = vtop
  end
  if vbottom gt worst_low
    let worst_low = vbottom
  end
  let duty_sum = duty_sum + (tfall - trise)/tper
  let i = i + 1
end
let swing_pct = (worst_high - worst_low)/vfull*100
let duty_pct = duty_sum/ncycles*100
let high_pct = worst_high/vfull*100
let low_pct = worst_low/vfull*100
meas tran tin when v(inp)=v(inn) rise=1 td=3e-9
meas tran tout when v(out)=$&vhalf rise=1 td=$&tin
let delay_ps = (tout - tin)*1e12
echo "tap_swing_pct = $&swing_pct"
echo "tap_high_pct = $&high_pct"
echo "tap_low_pct = $&low_pct"
echo "tap_duty_pct = $&duty_pct"
echo "tap_delay_ps = $&delay_ps"

* rerun at 4 GHz for power, buffer rail only
alterparam freq=4e9
reset
run
meas tran itap avg i(vtap) from=3e-9 to=5.5e-9
let power_uw = -itap*v(vtap)[0]*1e6
echo "tap_power_uw = $&power_uw"
echo "tap_buf bench done"
.endc
.end
