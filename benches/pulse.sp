Pulse generator and phase selector bench

* ramp the supplies
* The fast corner finds no operating point with the supplies already up, so they start at zero.
Vsup vdd 0 PWL(0 0 0.2n {vdd})
Vblk vddb 0 PWL(0 0 0.2n {vdd})
Vmid mid 0 0.25

* drive reference and controls through kit inverters
* Reference rises at 2.26n + k*2.5n. Trim 01 on edges 0-2, inj_gate low for edges 3-4
* (dropped and raised mid high phase), then trim 00, 10 and 11 on edges 5-7.
Vref_src ref_src 0 PULSE(0 {vdd} 1n 20p 20p 1.23n 2.5n)
Xref_drv 0 vdd ref_src ref INVx1_ASAP7_75t_R
Vgate_src gate_src 0 PWL(0 0 7.85n 0 7.87n {vdd} 12.85n {vdd} 12.87n 0)
Xgate_drv 0 vdd gate_src inj_gate INVx1_ASAP7_75t_R
Vpw0_src pw0_src 0 PWL(0 0 13.9n 0 13.92n {vdd} 18.9n {vdd} 18.92n 0)
Xpw0_drv 0 vdd pw0_src pw0 INVx1_ASAP7_75t_R
Vpw1_src pw1_src 0 PWL(0 {vdd} 16.4n {vdd} 16.42n 0)
Xpw1_drv 0 vdd pw1_src pw1 INVx1_ASAP7_75t_R

* enable switches A (g0) and B (g3)
Xgen ref inj_gate pw0 pw1 pulse vddb 0 pulse_gen
Xsel pulse vdd 0 0 vdd 0 0 g0 g1 g2 g3 g4 g5 strobe vddb 0 phase_sel

* load with the injection switch gates
* Switch 0 has 10 mV across it, so the charge it passes gives its conductance over one pulse.
Vprobe_a probe_a 0 0.255
Vprobe_b probe_b 0 0.245
Nsw0 probe_a g0 probe_b 0 nmos_lvt nfin=8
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

* load with the sampler clock inputs
Nsmp0 0 strobe 0 0 nmos_lvt nfin=4
Nsmp1 0 strobe 0 0 nmos_lvt nfin=4
Nsmp2 0 strobe 0 0 nmos_lvt nfin=4
Nsmp3 0 strobe 0 0 nmos_lvt nfin=4
Nsmp4 0 strobe 0 0 nmos_lvt nfin=4
Nsmp5 0 strobe 0 0 nmos_lvt nfin=4
Cstrobe strobe 0 {cwire}

.tran 1p 21.5n

.control
set num_threads=1

* Solver and saved traces
option klu
save v(vdd) v(g0) v(g3) v(strobe) i(vblk) i(vprobe_a)

echo "pulse bench: running transient"
run

* take thresholds from the supply
meas tran supply avg v(vdd) from=0.5n to=0.9n
let half = supply/2

* preset every time so that a failed measurement shows up
let g0_rise = -1
let g0_fall = -1
let g3_rise = -1
let g3_fall = -1
let strobe_rise = -1
let strobe_fall = -1
let strobe_next = -1
let r00 = -1
let f00 = -1
let r10 = -1
let f10 = -1
let r11 = -1
let f11 = -1
let block_current = 1
let g0_rise_lo = -1
let g0_rise_hi = -1
let g0_fall_hi = -1
let g0_fall_lo = -1
let probe_on = 0
let probe_off = 0

* measure the nominal edge (trim 01)
meas tran g0_rise when v(g0)=$&half rise=1 td=4.5n
meas tran g0_fall when v(g0)=$&half fall=1 td=4.5n
meas tran g3_rise when v(g3)=$&half rise=1 td=4.5n
meas tran g3_fall when v(g3)=$&half fall=1 td=4.5n
meas tran strobe_rise when v(strobe)=$&half rise=1 td=4.5n
meas tran strobe_fall when v(strobe)=$&half fall=1 td=4.5n
meas tran strobe_next when v(strobe)=$&half rise=1 td=7.0n
let width_01 = (g0_fall - g0_rise)*1e12
let pulse_skew_ps = (g3_rise - g0_rise)*1e12
let pulse_skew_fall_ps = (g3_fall - g0_fall)*1e12
let strobe_offset_ps = (strobe_rise - (g0_rise + g0_fall)/2)*1e12
let strobe_high_ps = (strobe_fall - strobe_rise)*1e12
let strobe_low_ps = (strobe_next - strobe_fall)*1e12

* time the nominal gate edges, 10 to 90 %
let low = 0.1*supply
let high = 0.9*supply
meas tran g0_rise_lo when v(g0)=$&low rise=1 td=4.5n
meas tran g0_rise_hi when v(g0)=$&high rise=1 td=4.5n
meas tran g0_fall_hi when v(g0)=$&high fall=1 td=4.5n
meas tran g0_fall_lo when v(g0)=$&low fall=1 td=4.5n
let gate_rise_ps = (g0_rise_hi - g0_rise_lo)*1e12
let gate_fall_ps = (g0_fall_lo - g0_fall_hi)*1e12

* measure the other trim codes
meas tran r00 when v(g0)=$&half rise=1 td=14.5n
meas tran f00 when v(g0)=$&half fall=1 td=14.5n
meas tran r10 when v(g0)=$&half rise=1 td=17.0n
meas tran f10 when v(g0)=$&half fall=1 td=17.0n
meas tran r11 when v(g0)=$&half rise=1 td=19.5n
meas tran f11 when v(g0)=$&half fall=1 td=19.5n
let width_00 = (f00 - r00)*1e12
let width_10 = (f10 - r10)*1e12
let width_11 = (f11 - r11)*1e12

* integrate the probe switch over the trim 10 pulse, less its leakage over the same time
meas tran probe_on integ i(vprobe_a) from=17.0n to=17.6n
meas tran probe_off integ i(vprobe_a) from=17.6n to=18.2n
let switch_charge_fc = (probe_off - probe_on)*1e15

* check the gated edges
meas tran g0_gated_peak max v(g0) from=8.6n to=14.5n
meas tran strobe_gated_peak max v(strobe) from=9.0n to=14.5n
let gated_peak_pct = 100*g0_gated_peak/supply
let gated_strobe_peak_pct = 100*strobe_gated_peak/supply

* average the block supply over two nominal periods
meas tran block_current avg i(vblk) from=4.5n to=9.5n
let pulse_power_uw = -block_current*supply*1e6

* count failed measurements
let meas_failures = (g0_rise lt 0) + (g0_fall lt 0) + (g3_rise lt 0) + (g3_fall lt 0)
let meas_failures = meas_failures + (strobe_rise lt 0) + (strobe_fall lt 0) + (strobe_next lt 0)
let meas_failures = meas_failures + (r00 lt 0) + (f00 lt 0) + (r10 lt 0) + (f10 lt 0) + (r11 lt 0) + (f11 lt 0)
let meas_failures = meas_failures + (block_current gt 0)
let meas_failures = meas_failures + (g0_rise_lo lt 0) + (g0_rise_hi lt 0) + (g0_fall_hi lt 0) + (g0_fall_lo lt 0)
let meas_failures = meas_failures + (switch_charge_fc le 0)

let pulse_width_min_ps = width_01
let pulse_width_max_ps = width_01
if width_10 lt pulse_width_min_ps
  let pulse_width_min_ps = width_10
end
if width_10 gt pulse_width_max_ps
  let pulse_width_max_ps = width_10
end

echo "pulse_width_min_ps = $&pulse_width_min_ps"
echo "pulse_width_max_ps = $&pulse_width_max_ps"
echo "pulse_width_00_ps = $&width_00"
echo "pulse_width_01_ps = $&width_01"
echo "pulse_width_10_ps = $&width_10"
echo "pulse_width_11_ps = $&width_11"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
echo "switch_charge_fc = $&switch_charge_fc"
echo "pulse_skew_ps = $&pulse_skew_ps"
echo "pulse_skew_fall_ps = $&pulse_skew_fall_ps"
echo "strobe_offset_ps = $&strobe_offset_ps"
echo "strobe_high_ps = $&strobe_high_ps"
echo "strobe_low_ps = $&strobe_low_ps"
echo "gated_peak_pct = $&gated_peak_pct"
echo "gated_strobe_peak_pct = $&gated_strobe_peak_pct"
echo "pulse_power_uw = $&pulse_power_uw"
echo "meas_failures = $&meas_failures"
echo "pulse bench: done"
.endc

.end
