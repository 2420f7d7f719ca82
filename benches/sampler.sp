sampler bench: decision delay and 1 mV resolution

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsigma sigma 0 {vt_sigma_fin}

* strobe from a kit inverter, shared by six samplers as in the macro
Vstrobe strobe_n 0 PULSE({vdd} 0 0.98n 20p 20p 1n 2.5n)
Xstrobe vss vdd strobe_n clk INVx2_ASAP7_75t_R
Cclk clk vss {cwire}

* common mode and sign, changed 1.2 ns before each strobe
* strobes rise at 1.0 ns + k x 2.5 ns, cycle 0 presets q low
Vcm cm 0 PWL(0 0.25 2.3n 0.25 2.35n 0.15 7.3n 0.15 7.35n 0.25 12.3n 0.25 12.35n 0.35)
Vsign sign 0 PWL(0 -1 2.3n -1 2.35n 1 4.8n 1 4.85n -1 7.3n -1 7.35n 1 9.8n 1 9.85n -1
+ 12.3n -1 12.35n 1 14.8n 1 14.85n -1)

* differential inputs around the common mode, 1 k source resistance
* mode 0 holds the common mode at 0.25 V and leaves only trim, for the offset search
Vmode mode 0 1
.param rsource=1k csource=1f
.subckt drive cm sign mode inp inn vdd vss vdiff=10m
Vtrim trim 0 0
Bp sp 0 V = v(mode)*(v(cm) + v(sign)*{vdiff/2}) + (1 - v(mode))*0.25 + v(trim)/2
Bn sn 0 V = v(mode)*(v(cm) - v(sign)*{vdiff/2}) + (1 - v(mode))*0.25 - v(trim)/2
Rp sp inp {rsource*rscale}
Rn sn inn {rsource*rscale}
Cp inp vss {csource*cscale}
Cn inn vss {csource*cscale}
.ends drive

* samplers: +10 mV, +1 mV, -1 mV, -10 mV, +5 mV, -5 mV times the sign
Xd1 cm sign mode inp1 inn1 vdd vss drive vdiff=10m
Xd2 cm sign mode inp2 inn2 vdd vss drive vdiff=1m
Xd3 cm sign mode inp3 inn3 vdd vss drive vdiff=-1m
Xd4 cm sign mode inp4 inn4 vdd vss drive vdiff=-10m
Xd5 cm sign mode inp5 inn5 vdd vss drive vdiff=5m
Xd6 cm sign mode inp6 inn6 vdd vss drive vdiff=-5m
Xs1 inp1 inn1 clk q1 vdd vss sampler
Xs2 inp2 inn2 clk q2 vdd vss sampler
Xs3 inp3 inn3 clk q3 vdd vss sampler
Xs4 inp4 inn4 clk q4 vdd vss sampler
Xs5 inp5 inn5 clk q5 vdd vss sampler
Xs6 inp6 inn6 clk q6 vdd vss sampler

* bridge-side loads
Xl1 vss vdd q1 y1 INVx1_ASAP7_75t_R
Xl2 vss vdd q2 y2 INVx1_ASAP7_75t_R
Xl3 vss vdd q3 y3 INVx1_ASAP7_75t_R
Xl4 vss vdd q4 y4 INVx1_ASAP7_75t_R
Xl5 vss vdd q5 y5 INVx1_ASAP7_75t_R
Xl6 vss vdd q6 y6 INVx1_ASAP7_75t_R
* Give every load its wire. At ff and -40 C a bare inverter output kicked past the
* rail by its input edge stalls the solver, and the run ends in a collapsed time step.
Cy1 y1 vss {cwire}
Cy2 y2 vss {cwire}
Cy3 y3 vss {cwire}
Cy4 y4 vss {cwire}
Cy5 y5 vss {cwire}
Cy6 y6 vss {cwire}

.tran 1p 18.5n 0 2p
.options method=trap
* Shunt every node with 10 G to ground so the operating point converges.
* At ff and -40 C the stacked input nodes float on leakage alone while the
* tail is off, and the solver fails without it. It carries under 0.1 nA.
.options rshunt=1e10

.control
run
let vfull = v(vdd)[0]
let vhalf = v(vdd)[0]/2
let vhigh = v(vdd)[0]*0.8
let vlow = v(vdd)[0]*0.2

* measure the strobe edge at the sampler pins
meas tran strobe_rise trig v(clk) val=$&vlow rise=2 targ v(clk) val=$&vhigh rise=2
let strobe_rise_ps = strobe_rise*1e12
echo "strobe_rise_ps = $&strobe_rise_ps"

* check every decision against the input sign, and its hold through reset
let errors = 0
let k = 0
while k lt 7
  let tstrobe = 1.0e-9 + k*2.5e-9
  let tinput = tstrobe - 0.05e-9
  let tdecided = tstrobe + 0.9e-9
  let theld = tstrobe + 2.2e-9
  foreach s 1 2 3 4 5 6
    meas tran vp find v(inp$s) at=$&tinput
    meas tran vn find v(inn$s) at=$&tinput
    let qd = -1
    let qh = -1
    meas tran qd find v(q$s) at=$&tdecided
    meas tran qh find v(q$s) at=$&theld
    let want = vp gt vn
    if (qd gt vhalf) ne want
      let errors = errors + 1
      echo "error: sampler $s strobe $&k decided wrong"
    end
    if (qh gt vhalf) ne want
      let errors = errors + 1
      echo "error: sampler $s strobe $&k lost its state in reset"
    end
  end
  let k = k + 1
end
echo "sampler_errors = $&errors"

* measure decision delay per common mode, worse of q rising and falling
* A failed measurement keeps its 1 s preset, so it shows as a huge delay.
let slow = 0
let c = 0
foreach cm 150 250 350
  let worst10 = 0
  let worst1 = 0
  let j = 0
  while j lt 2
    let k = 1 + 2*c + j
    let tfrom = 1.0e-9 + k*2.5e-9 - 0.1e-9
    let d10 = 1
    let d1 = 1
    meas tran d10 trig v(clk) val=$&vhalf td=$&tfrom rise=1 targ v(q1) val=$&vhalf td=$&tfrom cross=1
    meas tran d1 trig v(clk) val=$&vhalf td=$&tfrom rise=1 targ v(q2) val=$&vhalf td=$&tfrom cross=1
    if d10 gt worst10
      let worst10 = d10
    end
    if d1 gt worst1
      let worst1 = d1
    end
    let j = j + 1
  end
  if worst1 gt 1e-9
    let slow = slow + 1
  end
  let ps10 = worst10*1e12
  let ps1 = worst1*1e12
  echo "sampler_delay_10mv_cm{$cm}_ps = $&ps10"
  echo "sampler_delay_1mv_cm{$cm}_ps = $&ps1"
  if c eq 1
    echo "sampler_delay_ps = $&ps10"
  end
  let c = c + 1
end

* resolve only with every decision right and every delay measured
let resolves = (errors eq 0) and (slow eq 0)
echo "sampler_resolves = $&resolves"

echo "sampler bench done"
.endc
.end
