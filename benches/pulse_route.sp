Pulse routing bench

* ramp the supplies
* The fast corner finds no operating point with the supplies already up, so they start at zero.
Vsup vdd 0 PWL(0 0 0.2n {vdd})
Vblk vddb 0 PWL(0 0 0.2n {vdd})
Vmid mid 0 0.25

* drive reference, gate and trim 10 through kit inverters
* Reference falls at 1.01n + k*2.5n and rises at 2.26n + k*2.5n (edge k).
Vref_src ref_src 0 PULSE(0 {vdd} 1n 20p 20p 1.23n 2.5n)
Xref_drv 0 vdd ref_src ref INVx1_ASAP7_75t_R
Vgate_src gate_src 0 0
Xgate_drv 0 vdd gate_src inj_gate INVx1_ASAP7_75t_R
Vpw0_src pw0_src 0 {vdd}
Xpw0_drv 0 vdd pw0_src pw0 INVx1_ASAP7_75t_R
Vpw1_src pw1_src 0 0
Xpw1_drv 0 vdd pw1_src pw1 INVx1_ASAP7_75t_R

* route the pulse to A and B in turn
* Both pairs are enabled on edges 0-2, then A alone on odd and B alone on even edges. inj_en
* leaves a register on the falling edge of ref, so edges 3-10 move the enables about 13 ps after
* ref falls at pulse_gen, sooner than the kit flip-flop's clock-to-output alone (about 45 ps in
* its typical Liberty). The constraints give inj_en 500 ps of output delay and 25 ps of setup
* uncertainty, so it settles at the logic's port at least 525 ps before the next rising edge.
* Edges 11-18 move the enables 0.3 ns before ref rises at pulse_gen, which leaves about 0.2 ns
* for the wire to phase_sel and the skew between the two ref nets.
Ven0_src en0_src 0 PWL(0 0
+ 11.01n 0 11.03n {vdd} 13.51n {vdd} 13.53n 0 16.01n 0 16.03n {vdd} 18.51n {vdd} 18.53n 0
+ 21.01n 0 21.03n {vdd} 23.51n {vdd} 23.53n 0 26.01n 0 26.03n {vdd}
+ 29.45n {vdd} 29.47n 0 31.95n 0 31.97n {vdd} 34.45n {vdd} 34.47n 0 36.95n 0 36.97n {vdd}
+ 39.45n {vdd} 39.47n 0 41.95n 0 41.97n {vdd} 44.45n {vdd} 44.47n 0 46.95n 0 46.97n {vdd})
Xen0_drv 0 vdd en0_src en0 INVx1_ASAP7_75t_R
Ven3_src en3_src 0 PWL(0 0
+ 8.51n 0 8.53n {vdd} 11.01n {vdd} 11.03n 0 13.51n 0 13.53n {vdd} 16.01n {vdd} 16.03n 0
+ 18.51n 0 18.53n {vdd} 21.01n {vdd} 21.03n 0 23.51n 0 23.53n {vdd} 26.01n {vdd} 26.03n 0
+ 29.45n 0 29.47n {vdd} 31.95n {vdd} 31.97n 0 34.45n 0 34.47n {vdd} 36.95n {vdd} 36.97n 0
+ 39.45n 0 39.47n {vdd} 41.95n {vdd} 41.97n 0 44.45n 0 44.47n {vdd} 46.95n {vdd} 46.97n 0)
Xen3_drv 0 vdd en3_src en3 INVx1_ASAP7_75t_R

* generate and select
Xgen ref inj_gate pw0 pw1 pulse vddb 0 pulse_gen
Xsel pulse en0 0 0 en3 0 0 g0 g1 g2 g3 g4 g5 strobe vddb 0 phase_sel

* load with the injection switch gates
Nsw0 mid g0 mid 0 nmos_lvt nfin=8
Nsw1 mid g1 mid 0 nmos_lvt nfin=8
Nsw2 mid g2 mid 0 nmos_lvt nfin=8
Nsw3 mid g3 mid 0 nmos_lvt nfin=8
Nsw4 mid g4 mid 0 nmos_lvt nfin=8
Nsw5 mid g5 mid 0 nmos_lvt nfin=8
Cg0 g0 0 {cwire}
Cg1 g1 0 {cwire}
Cg2 g2 0 {cwire}
Cg3 g3 0 {cwire}
Cg4 g4 0 {cwire}
Cg5 g5 0 {cwire}
Cen0 en0 0 {cwire}
Cen3 en3 0 {cwire}

* load with the sampler clock inputs
Nsmp0 0 strobe 0 0 nmos_lvt nfin=4
Nsmp1 0 strobe 0 0 nmos_lvt nfin=4
Nsmp2 0 strobe 0 0 nmos_lvt nfin=4
Nsmp3 0 strobe 0 0 nmos_lvt nfin=4
Nsmp4 0 strobe 0 0 nmos_lvt nfin=4
Nsmp5 0 strobe 0 0 nmos_lvt nfin=4
Cstrobe strobe 0 {cwire}

.tran 1p 48.6n

.control
set num_threads=1

* Solver and saved traces
option klu
save v(vdd) v(ref) v(en0) v(en3) v(g0) v(g3)

echo "pulse routing bench: running transient"
run

* take thresholds from the supply
meas tran supply avg v(vdd) from=0.5n to=0.9n
let half = supply/2
let full = 0.9*supply

* mark the crossings of half supply
let samples = length(time)
let last = samples - 1
let before_last = samples - 2
let after = time[1,$&last]
let g0_high = v(g0) gt half
let g3_high = v(g3) gt half
let g0_rises = (g0_high[1,$&last] - g0_high[0,$&before_last]) gt 0
let g0_falls = (g0_high[0,$&before_last] - g0_high[1,$&last]) gt 0
let g3_rises = (g3_high[1,$&last] - g3_high[0,$&before_last]) gt 0
let g3_falls = (g3_high[0,$&before_last] - g3_high[1,$&last]) gt 0

* count a pulse as cut when its width moves by more than 1 ps
let tolerance = 1

* preset the results so that a failed check shows up
let errors = 0
let width_g0_fixed = -1
let width_g3_fixed = -1
let spread = 0
let missing = 0
let missing_peak = 0
let off_peak = 0
let early_after_fall = 2500
let late_before_rise = 2500

* check every cycle from ref fall to ref fall
* Cycle k runs from the fall before edge k to the fall after it.
let cycle = 1
while cycle le 18
  let start = 1.0e-9 + 2.5e-9*cycle
  let stop = start + 2.5e-9
  let window = (after ge start) and (after lt stop)

  * count the pulses on each gate
  let g0_count_rise = floor(mean(g0_rises*window)*length(window) + 0.5)
  let g0_count_fall = floor(mean(g0_falls*window)*length(window) + 0.5)
  let g3_count_rise = floor(mean(g3_rises*window)*length(window) + 0.5)
  let g3_count_fall = floor(mean(g3_falls*window)*length(window) + 0.5)
  let g0_peak = -1
  let g3_peak = -1
  meas tran g0_peak max v(g0) from=$&start to=$&stop
  meas tran g3_peak max v(g3) from=$&start to=$&stop

  * expect both on edges 1-2, then A on odd and B on even edges
  let want_g0 = 1
  let want_g3 = 1
  if cycle ge 3
    let want_g0 = cycle - 2*floor(cycle/2)
    let want_g3 = 1 - want_g0
  end

  * judge each gate against its enable
  let bad_g0 = (g0_count_rise ne want_g0) or (g0_count_fall ne want_g0)
  let bad_g3 = (g3_count_rise ne want_g3) or (g3_count_fall ne want_g3)
  let off_gate_peak = -1
  if want_g0 eq 1
    let bad_g0 = bad_g0 or (g0_peak lt full)
  else
    let off_gate_peak = g0_peak
  end
  if want_g3 eq 1
    let bad_g3 = bad_g3 or (g3_peak lt full)
  else
    let off_gate_peak = g3_peak
  end
  if cycle ge 3
    let missing_peak = missing_peak + (off_gate_peak lt 0)
    if off_gate_peak/supply gt off_peak
      let off_peak = off_gate_peak/supply
    end
  end
  let errors = errors + bad_g0 + bad_g3

  * measure the pulse widths
  let g0_width = -1
  let g3_width = -1
  if (want_g0 eq 1) and (bad_g0 eq 0)
    let g0_rise = -1
    let g0_fall = -1
    meas tran g0_rise when v(g0)=$&half rise=1 td=$&start
    meas tran g0_fall when v(g0)=$&half fall=1 td=$&start
    let g0_width = (g0_fall - g0_rise)*1e12
  end
  if (want_g3 eq 1) and (bad_g3 eq 0)
    let g3_rise = -1
    let g3_fall = -1
    meas tran g3_rise when v(g3)=$&half rise=1 td=$&start
    meas tran g3_fall when v(g3)=$&half fall=1 td=$&start
    let g3_width = (g3_fall - g3_rise)*1e12
  end

  * keep edge 2 as the fixed-enable width
  if cycle eq 2
    let width_g0_fixed = g0_width
    let width_g3_fixed = g3_width
  end
  if cycle ge 3
    let routed_width = g3_width
    let fixed_width = width_g3_fixed
    if want_g0 eq 1
      let routed_width = g0_width
      let fixed_width = width_g0_fixed
    end
    let missing = missing + (routed_width lt 0)
    let errors = errors + ((routed_width ge 0) and (abs(routed_width - fixed_width) gt tolerance))
    if abs(routed_width - fixed_width) gt spread
      let spread = abs(routed_width - fixed_width)
    end
  end

  * time the enable change against the ref edges at pulse_gen
  if cycle ge 3
    let ref_fall = -1
    let ref_rise = -1
    let en3_cross = -1
    meas tran ref_fall when v(ref)=$&half fall=1 td=$&start
    meas tran ref_rise when v(ref)=$&half rise=1 td=$&start
    meas tran en3_cross when v(en3)=$&half cross=1 td=$&start
    let first_change = en3_cross
    let last_change = en3_cross
    if cycle ge 4
      let en0_cross = -1
      meas tran en0_cross when v(en0)=$&half cross=1 td=$&start
      let errors = errors + (en0_cross lt 0)
      if en0_cross lt first_change
        let first_change = en0_cross
      end
      if en0_cross gt last_change
        let last_change = en0_cross
      end
    end
    let errors = errors + (ref_fall lt 0) + (ref_rise lt 0) + (en3_cross lt 0)
    let errors = errors + (first_change le ref_fall) + (last_change ge ref_rise)

    * keep the change nearest each ref edge
    let after_fall = (first_change - ref_fall)*1e12
    let before_rise = (ref_rise - last_change)*1e12
    if (cycle le 10) and (after_fall lt early_after_fall)
      let early_after_fall = after_fall
    end
    if (cycle gt 10) and (before_rise lt late_before_rise)
      let late_before_rise = before_rise
    end
  end

  echo "edge $&cycle: A $&g0_count_rise pulse, $&g0_width ps, peak $&g0_peak V; B $&g3_count_rise pulse, $&g3_width ps, peak $&g3_peak V"
  let cycle = cycle + 1
end

* fail the spread when a width is missing
if (width_g0_fixed lt 0) or (width_g3_fixed lt 0) or (missing gt 0)
  let spread = -1
end
let pulse_route_width_spread_ps = spread
let pulse_route_off_peak_pct = 100*off_peak
if missing_peak gt 0
  let pulse_route_off_peak_pct = -1
end

echo "pulse_route_errors = $&errors"
echo "pulse_route_width_spread_ps = $&pulse_route_width_spread_ps"
echo "pulse_route_off_peak_pct = $&pulse_route_off_peak_pct"
echo "pulse_route_width_a_ps = $&width_g0_fixed"
echo "pulse_route_width_b_ps = $&width_g3_fixed"
echo "pulse_route_early_change_ps = $&early_after_fall"
echo "pulse_route_late_change_ps = $&late_before_rise"
echo "pulse routing bench: done"
.endc

.end
