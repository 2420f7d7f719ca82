Divide-by-8 testbench

* Input clock
.param fclk=4.4g
.param tclk={1/fclk}
.csparam vdd_level={vdd}
.csparam tclk_in={tclk}

* Supply ramp, so the divider must start by itself
Vsupply vdd 0 PWL(0 0 500p {vdd})

* Ring tap through a kit inverter
Vstimulus stimulus 0 PULSE(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
Xtap 0 vdd stimulus clk INVx1_ASAP7_75t_R
Cclk clk 0 {cwire}

Xdivider clk div_clk vdd 0 div8

* Logic load
Xlogic 0 vdd div_clk logic_in INVx1_ASAP7_75t_R
Cdiv_clk div_clk 0 {1f*cscale}

.control
set num_threads=1

* Solver and saved traces
option klu
save v(div_clk)

* Run from the supply ramp
let tstop = 500p + 10*8*tclk_in
echo "div8 bench: running transient"
tran 1p $&tstop uic
echo "div8 bench: measuring"

* Measure five divided periods after start-up
let half = vdd_level/2
let edges = vector(6)
let k = 0
while k lt 6
  let t_edge = -1
  let n_edge = k + 4
  meas tran t_edge when v(div_clk)=$&half rise=$&n_edge
  let edges[k] = t_edge
  let k = k + 1
end

* Check every period against eight input periods
let ok = 1
let k = 0
while k lt 5
  let period = edges[k+1] - edges[k]
  if edges[k] lt 0
    let ok = 0
  end
  if abs(period - 8*tclk_in) gt 0.1*tclk_in
    let ok = 0
  end
  let k = k + 1
end
if edges[5] lt 0
  let ok = 0
end
let div8_period_ps = (edges[5] - edges[0])/5*1e12
echo "div8_ok = $&ok"
echo "div8_period_ps = $&div8_period_ps"
.endc

.end
