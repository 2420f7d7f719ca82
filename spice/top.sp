* Analog top of the clock multiplier
* Ports ending in _in come from the logic's bridge and pass one kit inverter
* before any block, so the static controls arrive as their complement (_n_in).
.subckt top ref_in inj_gate_n_in pw0_n_in pw1_n_in en0_n_in en1_n_in en2_n_in en3_n_in en4_n_in en5_n_in
+ band0_n_in band1_n_in band2_n_in band3_n_in band4_n_in band5_n_in
+ fine0_in fine1_in fine2_in fine3_in fine4_in fine5_in fine6_in fine7_in fine8_in fine9_in
+ sel0_n_in sel1_n_in ref samp0 samp1 samp2 samp3 samp4 samp5 div_clk clk_out stopped vdd vss

* Reference receiver
xrf0 vss vdd ref_in ref_n INVx2_ASAP7_75t_R
xrf1 vss vdd ref_n ref INVx2_ASAP7_75t_R

* Band code, one driver for the twelve banks
xb0 vss vdd band0_n_in band0 INVx3_ASAP7_75t_R
xb1 vss vdd band1_n_in band1 INVx3_ASAP7_75t_R
xb2 vss vdd band2_n_in band2 INVx3_ASAP7_75t_R
xb3 vss vdd band3_n_in band3 INVx3_ASAP7_75t_R
xb4 vss vdd band4_n_in band4 INVx3_ASAP7_75t_R
xb5 vss vdd band5_n_in band5 INVx3_ASAP7_75t_R

* Fine code, active low at the DAC
xf0 vss vdd fine0_in fn0 INVx1_ASAP7_75t_R
xf1 vss vdd fine1_in fn1 INVx1_ASAP7_75t_R
xf2 vss vdd fine2_in fn2 INVx1_ASAP7_75t_R
xf3 vss vdd fine3_in fn3 INVx1_ASAP7_75t_R
xf4 vss vdd fine4_in fn4 INVx1_ASAP7_75t_R
xf5 vss vdd fine5_in fn5 INVx1_ASAP7_75t_R
xf6 vss vdd fine6_in fn6 INVx1_ASAP7_75t_R
xf7 vss vdd fine7_in fn7 INVx1_ASAP7_75t_R
xf8 vss vdd fine8_in fn8 INVx1_ASAP7_75t_R
xf9 vss vdd fine9_in fn9 INVx1_ASAP7_75t_R

* Injection controls
xg vss vdd inj_gate_n_in inj_gate INVx1_ASAP7_75t_R
xw0 vss vdd pw0_n_in pw0 INVx1_ASAP7_75t_R
xw1 vss vdd pw1_n_in pw1 INVx1_ASAP7_75t_R
xe0 vss vdd en0_n_in en0 INVx1_ASAP7_75t_R
xe1 vss vdd en1_n_in en1 INVx1_ASAP7_75t_R
xe2 vss vdd en2_n_in en2 INVx1_ASAP7_75t_R
xe3 vss vdd en3_n_in en3 INVx1_ASAP7_75t_R
xe4 vss vdd en4_n_in en4 INVx1_ASAP7_75t_R
xe5 vss vdd en5_n_in en5 INVx1_ASAP7_75t_R

* Output select
xs0 vss vdd sel0_n_in sel0 INVx1_ASAP7_75t_R
xs1 vss vdd sel1_n_in sel1 INVx1_ASAP7_75t_R

* Pulse path
xpg ref inj_gate pw0 pw1 pulse vdd vss pulse_gen
xps pulse en0 en1 en2 en3 en4 en5 g0 g1 g2 g3 g4 g5 strobe vdd vss phase_sel

* Oscillator with its pair loads
xring band0 band1 band2 band3 band4 band5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9
+ g0 g1 g2 g3 g4 g5 strobe samp0 samp1 samp2 samp3 samp4 samp5 tap0 vdd vss ring

* Logic input stage on each sampler output
xl0 vss vdd samp0 samp0_n INVx1_ASAP7_75t_R
xl1 vss vdd samp1 samp1_n INVx1_ASAP7_75t_R
xl2 vss vdd samp2 samp2_n INVx1_ASAP7_75t_R
xl3 vss vdd samp3 samp3_n INVx1_ASAP7_75t_R
xl4 vss vdd samp4 samp4_n INVx1_ASAP7_75t_R
xl5 vss vdd samp5 samp5_n INVx1_ASAP7_75t_R

* Divider and output clock
xdiv tap0 div_clk vdd vss div8
xmux tap0 ref sel0 sel1 mux_out stopped vdd vss clk_mux
xout mux_out clk_out vdd vss out_buf

* Wire loads on the nets the kit inverters drive
Cw_ref_n ref_n vss {cwire}
Cw_ref ref vss {cwire}
Cw_band0 band0 vss {cwire}
Cw_band1 band1 vss {cwire}
Cw_band2 band2 vss {cwire}
Cw_band3 band3 vss {cwire}
Cw_band4 band4 vss {cwire}
Cw_band5 band5 vss {cwire}
Cw_fn0 fn0 vss {cwire}
Cw_fn1 fn1 vss {cwire}
Cw_fn2 fn2 vss {cwire}
Cw_fn3 fn3 vss {cwire}
Cw_fn4 fn4 vss {cwire}
Cw_fn5 fn5 vss {cwire}
Cw_fn6 fn6 vss {cwire}
Cw_fn7 fn7 vss {cwire}
Cw_fn8 fn8 vss {cwire}
Cw_fn9 fn9 vss {cwire}
Cw_inj_gate inj_gate vss {cwire}
Cw_pw0 pw0 vss {cwire}
Cw_pw1 pw1 vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_en5 en5 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_samp0_n samp0_n vss {cwire}
Cw_samp1_n samp1_n vss {cwire}
Cw_samp2_n samp2_n vss {cwire}
Cw_samp3_n samp3_n vss {cwire}
Cw_samp4_n samp4_n vss {cwire}
Cw_samp5_n samp5_n vss {cwire}
.ends top
