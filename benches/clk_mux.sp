Clock selector testbench

* Clocks and switch times
.param fring=4.0g
.param tring={1/fring}
.param tref=2.5n
.param t_stop=10.265n
.param t_ref=15.37n
.param t_ring=24.0n
.param t_end=32n
.csparam vdd_level={vdd}
.csparam tring_in={tring}
.csparam tref_in={tref}
.csparam t_end_in={t_end}

* Supplies, the root driver on its own for power
Vsupply vdd 0 PWL(0 0 200p {vdd})
Vbuf vbuf 0 PWL(0 0 200p {vdd})

* Ring tap and reference through kit inverters
Vring_src ring_src 0 PULSE(0 {vdd} 0 20p 20p {tring/2-20p} {tring})
Xring_tap 0 vdd ring_src ring INVx1_ASAP7_75t_R
Vref_src ref_src 0 PULSE(0 {vdd} 370p 20p 20p {tref/2-20p} {tref})
Xref_tap 0 vdd ref_src ref INVx1_ASAP7_75t_R

* Select ring, then stop, then reference, then ring (sources are inverted)
Vsel0_src sel0_src 0 PWL(0 0 {t_stop} 0 {t_stop+20p} {vdd} {t_ring} {vdd} {t_ring+20p} 0)
Vsel1_src sel1_src 0 PWL(0 {vdd} {t_ref} {vdd} {t_ref+20p} 0 {t_ring} 0 {t_ring+20p} {vdd})
Xsel0_drv 0 vdd sel0_src sel0 INVx1_ASAP7_75t_R
Xsel1_drv 0 vdd sel1_src sel1 INVx1_ASAP7_75t_R

Xmux ring ref sel0 sel1 out stopped vdd 0 clk_mux
Xroot out root vbuf 0 out_buf
Croot root 0 {50f*cscale}
Cring ring 0 {cwire}
Cref ref 0 {cwire}

* Logic load on the acknowledge
Xack 0 vdd stopped stopped_b INVx1_ASAP7_75t_R

.control
set num_threads=1

* Solver and saved traces
* The selector's kit cells arrive with their extracted parasitics (about 2,700 equations), and
* KLU with a short save list cuts the run time by a quarter to a third and keeps the saved data small.
option klu
save v(root) v(out) v(sel0) v(sel1) v(stopped) v(xmux.ring_en) v(xmux.ref_en) i(vbuf)

* Run the selection sequence
* A 2 ps ceiling keeps ten points on every 20 ps edge at half the run time of 1 ps.
echo "clk_mux bench: running transient"
tran 2p $&t_end_in uic
echo "clk_mux bench: measuring"

let half = vdd_level/2
let low = 0.1*vdd_level
let t_settle = 8n

* Measure duty and power of the root over eight ring periods
let t_first = -1
let t_last = -1
meas tran t_first when v(root)=$&half rise=1 td=$&t_settle
meas tran t_last when v(root)=$&half rise=9 td=$&t_settle
let high_sum = 0
let k = 1
while k lt 9
  meas tran t_up when v(root)=$&half rise=$&k td=$&t_settle
  meas tran t_down when v(root)=$&half fall=1 td=$&t_up
  let high_sum = high_sum + t_down - t_up
  let k = k + 1
end
let out_duty_pct = 100*high_sum/(t_last - t_first)
meas tran i_buf avg i(vbuf) from=$&t_first to=$&t_last
let out_power_uw = -i_buf*vdd_level*1e6

* Find the narrowest pulse on the selector output and the root
let min_pct = 1000
let pulses = 0
foreach node out root
  let k = 1
  let t_prev = -1
  meas tran t_prev when v($node)=$&half cross=1 td=$&t_settle
  let done = 0
  while done eq 0
    let k = k + 1
    let t_next = -1
    meas tran t_next when v($node)=$&half cross=$&k td=$&t_settle
    if t_next le t_prev
      let done = 1
    else
      let t_mid = (t_prev + t_next)/2
      meas tran level find v($node) at=$&t_mid
      meas tran ring_on find v(xmux.ring_en) at=$&t_mid
      meas tran ref_on find v(xmux.ref_en) at=$&t_mid
      let period = tring_in
      if ref_on gt half
        let period = tref_in
      end
      if ring_on gt half
        let period = tring_in
      end
      if (ring_on lt half) and (ref_on lt half) and (level gt half)
        let period = tref_in
      end
      let pct = 100*(t_next - t_prev)/period
      if pct lt min_pct
        let min_pct = pct
      end
      let pulses = pulses + 1
      let t_prev = t_next
    end
  end
end
let mux_min_pulse_pct_short = min_pct

* Check the stop acknowledge and that the output stays low meanwhile
let t_request = -1
let t_ack = -1
let t_leave = -1
let t_clear = -1
meas tran t_request when v(sel0)=$&half fall=1
meas tran t_ack when v(stopped)=$&half rise=1 td=$&t_settle
meas tran t_leave when v(sel1)=$&half rise=1
meas tran t_clear when v(stopped)=$&half fall=1 td=$&t_ack
meas tran out_stop_max max v(out) from=$&t_ack to=$&t_leave
let t_after = t_clear + 100p
meas tran ack_late_max max v(stopped) from=$&t_after to=$&t_end_in
let mux_stopped_ok = 1
if (t_request lt 0) or (t_ack lt t_request) or (t_ack - t_request gt 10n)
  let mux_stopped_ok = 0
end
if (t_clear lt t_leave) or (t_clear - t_leave gt 1n)
  let mux_stopped_ok = 0
end
if (out_stop_max gt low) or (ack_late_max gt low)
  let mux_stopped_ok = 0
end
let ack_delay_ns = (t_ack - t_request)*1e9

echo "pulses_checked = $&pulses"
echo "stop_ack_delay_ns = $&ack_delay_ns"
echo "mux_min_pulse_pct_short = $&mux_min_pulse_pct_short"
echo "mux_stopped_ok = $&mux_stopped_ok"
echo "out_duty_pct = $&out_duty_pct"
echo "out_power_uw = $&out_power_uw"
.endc

.end
