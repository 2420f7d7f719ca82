* Ring oscillator with its pair loads
* Every pair carries a capacitor bank on each node, an injection switch, a
* sampler and a tap buffer, so the twelve phases stay 30 degrees apart.
.subckt ring band0 band1 band2 band3 band4 band5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9
+ g0 g1 g2 g3 g4 g5 strobe samp0 samp1 samp2 samp3 samp4 samp5 tap0 vdd vss

* Delay stages, crossed at the wrap
xs0 p0 p6 p1 p7 vring vss ring_cell
xs1 p1 p7 p2 p8 vring vss ring_cell
xs2 p2 p8 p3 p9 vring vss ring_cell
xs3 p3 p9 p4 p10 vring vss ring_cell
xs4 p4 p10 p5 p11 vring vss ring_cell
xs5 p5 p11 p6 p0 vring vss ring_cell

* Ring supply current and its bias
xbias vbp vdd vss bias
xdac vring fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 vbp vdd vss fine_dac

* Band capacitors, one bank a node
xc0 p0 band0 band1 band2 band3 band4 band5 vss capbank
xc1 p1 band0 band1 band2 band3 band4 band5 vss capbank
xc2 p2 band0 band1 band2 band3 band4 band5 vss capbank
xc3 p3 band0 band1 band2 band3 band4 band5 vss capbank
xc4 p4 band0 band1 band2 band3 band4 band5 vss capbank
xc5 p5 band0 band1 band2 band3 band4 band5 vss capbank
xc6 p6 band0 band1 band2 band3 band4 band5 vss capbank
xc7 p7 band0 band1 band2 band3 band4 band5 vss capbank
xc8 p8 band0 band1 band2 band3 band4 band5 vss capbank
xc9 p9 band0 band1 band2 band3 band4 band5 vss capbank
xc10 p10 band0 band1 band2 band3 band4 band5 vss capbank
xc11 p11 band0 band1 band2 band3 band4 band5 vss capbank

* Injection switches across each pair
xi0 p0 p6 g0 vss inj_switch
xi1 p1 p7 g1 vss inj_switch
xi2 p2 p8 g2 vss inj_switch
xi3 p3 p9 g3 vss inj_switch
xi4 p4 p10 g4 vss inj_switch
xi5 p5 p11 g5 vss inj_switch

* Samplers on every pair
xq0 p0 p6 strobe samp0 vdd vss sampler
xq1 p1 p7 strobe samp1 vdd vss sampler
xq2 p2 p8 strobe samp2 vdd vss sampler
xq3 p3 p9 strobe samp3 vdd vss sampler
xq4 p4 p10 strobe samp4 vdd vss sampler
xq5 p5 p11 strobe samp5 vdd vss sampler

* Tap buffers, pair 0 is the clock and the rest drive dummy loads
xt0 p0 p6 tap0 vdd vss tap_buf
xt1 p1 p7 tap1 vdd vss tap_buf
xt2 p2 p8 tap2 vdd vss tap_buf
xt3 p3 p9 tap3 vdd vss tap_buf
xt4 p4 p10 tap4 vdd vss tap_buf
xt5 p5 p11 tap5 vdd vss tap_buf

* Dummy loads on the unused taps, equal to the divider and mux inputs on tap0
Ct1 tap1 vss {1.5f*cscale}
Ct2 tap2 vss {1.5f*cscale}
Ct3 tap3 vss {1.5f*cscale}
Ct4 tap4 vss {1.5f*cscale}
Ct5 tap5 vss {1.5f*cscale}

* Wire loads on the ring nets
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
Cw3 p3 vss {cwire}
Cw4 p4 vss {cwire}
Cw5 p5 vss {cwire}
Cw6 p6 vss {cwire}
Cw7 p7 vss {cwire}
Cw8 p8 vss {cwire}
Cw9 p9 vss {cwire}
Cw10 p10 vss {cwire}
Cw11 p11 vss {cwire}
Cwr vring vss {cwire}
Cwb vbp vss {cwire}
.ends ring
