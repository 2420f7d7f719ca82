* Injection phase selector
.subckt phase_sel pulse en0 en1 en2 en3 en4 en5 g0 g1 g2 g3 g4 g5 strobe vdd vss

* drive switch gate 0
Nmp_a0 gb0 pulse vdd vdd pmos_lvt nfin=4  $ fanout about 3.5 into the 14-fin output inverter
Nmp_b0 gb0 en0 vdd vdd pmos_lvt nfin=4  $ enable sized as the pulse input
Nmn_a0 gb0 pulse x0 vss nmos_lvt nfin=6  $ series pair, pulse input at the output for speed
Nmn_b0 x0 en0 vss vss nmos_lvt nfin=6  $ enable sized as the pulse input
Nmp_o0 g0 gb0 vdd vdd pmos_lvt nfin=8  $ fanout about one into the 8-fin switch gate and wire
Nmn_o0 g0 gb0 vss vss nmos_lvt nfin=6  $ weaker pMOS fins, so 8:6 for matched edges
Cgb0 gb0 vss {cwire}
Cx0 x0 vss {cwire}
Cg0 g0 vss {cwire}

* drive switch gate 1
Nmp_a1 gb1 pulse vdd vdd pmos_lvt nfin=4
Nmp_b1 gb1 en1 vdd vdd pmos_lvt nfin=4
Nmn_a1 gb1 pulse x1 vss nmos_lvt nfin=6
Nmn_b1 x1 en1 vss vss nmos_lvt nfin=6
Nmp_o1 g1 gb1 vdd vdd pmos_lvt nfin=8
Nmn_o1 g1 gb1 vss vss nmos_lvt nfin=6
Cgb1 gb1 vss {cwire}
Cx1 x1 vss {cwire}
Cg1 g1 vss {cwire}

* drive switch gate 2
Nmp_a2 gb2 pulse vdd vdd pmos_lvt nfin=4
Nmp_b2 gb2 en2 vdd vdd pmos_lvt nfin=4
Nmn_a2 gb2 pulse x2 vss nmos_lvt nfin=6
Nmn_b2 x2 en2 vss vss nmos_lvt nfin=6
Nmp_o2 g2 gb2 vdd vdd pmos_lvt nfin=8
Nmn_o2 g2 gb2 vss vss nmos_lvt nfin=6
Cgb2 gb2 vss {cwire}
Cx2 x2 vss {cwire}
Cg2 g2 vss {cwire}

* drive switch gate 3
Nmp_a3 gb3 pulse vdd vdd pmos_lvt nfin=4
Nmp_b3 gb3 en3 vdd vdd pmos_lvt nfin=4
Nmn_a3 gb3 pulse x3 vss nmos_lvt nfin=6
Nmn_b3 x3 en3 vss vss nmos_lvt nfin=6
Nmp_o3 g3 gb3 vdd vdd pmos_lvt nfin=8
Nmn_o3 g3 gb3 vss vss nmos_lvt nfin=6
Cgb3 gb3 vss {cwire}
Cx3 x3 vss {cwire}
Cg3 g3 vss {cwire}

* drive switch gate 4
Nmp_a4 gb4 pulse vdd vdd pmos_lvt nfin=4
Nmp_b4 gb4 en4 vdd vdd pmos_lvt nfin=4
Nmn_a4 gb4 pulse x4 vss nmos_lvt nfin=6
Nmn_b4 x4 en4 vss vss nmos_lvt nfin=6
Nmp_o4 g4 gb4 vdd vdd pmos_lvt nfin=8
Nmn_o4 g4 gb4 vss vss nmos_lvt nfin=6
Cgb4 gb4 vss {cwire}
Cx4 x4 vss {cwire}
Cg4 g4 vss {cwire}

* drive switch gate 5
Nmp_a5 gb5 pulse vdd vdd pmos_lvt nfin=4
Nmp_b5 gb5 en5 vdd vdd pmos_lvt nfin=4
Nmn_a5 gb5 pulse x5 vss nmos_lvt nfin=6
Nmn_b5 x5 en5 vss vss nmos_lvt nfin=6
Nmp_o5 g5 gb5 vdd vdd pmos_lvt nfin=8
Nmn_o5 g5 gb5 vss vss nmos_lvt nfin=6
Cgb5 gb5 vss {cwire}
Cx5 x5 vss {cwire}
Cg5 g5 vss {cwire}

* drive the replica
* Same NAND as the six, enabled for good, so that the strobe starts from the same edge as the
* switch gates and follows them over the corners.
Nmp_a6 gb6 pulse vdd vdd pmos_lvt nfin=4
Nmp_b6 gb6 vdd vdd vdd pmos_lvt nfin=4
Nmn_a6 gb6 pulse x6 vss nmos_lvt nfin=6
Nmn_b6 x6 vdd vss vss nmos_lvt nfin=6
Cgb6 gb6 vss {cwire}
Cx6 x6 vss {cwire}

* set the strobe latch on the replica edge
* The strobe is the output of a NAND latch set by gb6, so it rises one stage after the pulse
* like the switch gates. The sampler decides 12 to 15 ps after its strobe, so the strobe must
* rise at the front of the pulse for the decision to fall near the middle of the lock region.
* input devices as large as a switch-gate inverter, so gb6 carries the load of gb0
Nmp_set strobe gb6 vdd vdd pmos_lvt nfin=8
Nmn_set strobe gb6 xs vss nmos_lvt nfin=6
* holds the strobe high once gb6 returns, against leakage only
Nmp_keep strobe keep vdd vdd pmos_lvt nfin=2
* the falling strobe edge is not timed, so half the set device
Nmn_keep xs keep vss vss nmos_lvt nfin=3
* keep must fall within the narrowest pulse, so its stack has three fins
Nmp_k1 keep strobe vdd vdd pmos_lvt nfin=1
Nmp_k2 keep reset_n vdd vdd pmos_lvt nfin=1
Nmn_k1 keep strobe xk vss nmos_lvt nfin=3
Nmn_k2 xk reset_n vss vss nmos_lvt nfin=3

* time the strobe high phase
* Only the rising side of slow goes through the resistor. The falling side is fast, so reset
* is a short self-timed pulse and the latch is ready again well before the next edge.
Nmp_r1 r1 keep vdd vdd pmos_lvt nfin=1
Rstretch r1 slow {100k*rscale}
Nmn_r1 slow keep vss vss nmos_lvt nfin=1
Cstretch slow vss {10f*cscale}
* minimum size because the input ramp is slow
Nmp_r2 reset_n slow vdd vdd pmos_lvt nfin=1
Nmn_r2 reset_n slow vss vss nmos_lvt nfin=1

* wire loads
Cxs xs vss {cwire}
Ckeep keep vss {cwire}
Cxk xk vss {cwire}
Cstrobe strobe vss {cwire}
Cr1 r1 vss {cwire}
Cslow slow vss {cwire}
Creset_n reset_n vss {cwire}
.ends phase_sel
