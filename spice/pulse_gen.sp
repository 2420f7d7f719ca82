* Injection pulse generator
.subckt pulse_gen ref inj_gate pw0 pw1 pulse vdd vss

* receive the reference
Nmp_rx1 refb ref vdd vdd pmos_lvt nfin=2
Nmn_rx1 refb ref vss vss nmos_lvt nfin=2
* drives the delay line, the combiner and the flip-flop clock
Nmp_rx2 refi refb vdd vdd pmos_lvt nfin=4
Nmn_rx2 refi refb vss vss nmos_lvt nfin=4

* retime the gate on the falling reference edge
* The enable can then only change while the reference is low, so a pulse is never cut short.
Xretime vss vdd refi inj_gate gate_n DFFLQNx1_ASAP7_75t_R
Nmp_en gate_en gate_n vdd vdd pmos_lvt nfin=1
Nmn_en gate_en gate_n vss vss nmos_lvt nfin=1

* delay and invert the reference edge
* Most of the delay is the resistor into gate load, which moves less over the corners than
* a gate delay does (about +19% slow, -15% fast against +40% and -26% for inverters).
Nmp_d1 d1 refi vdd vdd pmos_lvt nfin=2
Nmn_d1 d1 refi vss vss nmos_lvt nfin=2
Rdelay d1 d1r {26k*rscale}
Nmp_d2 d2 d1r vdd vdd pmos_lvt nfin=2
Nmn_d2 d2 d1r vss vss nmos_lvt nfin=2
Nmp_d3 dly_b d2 vdd vdd pmos_lvt nfin=2
Nmn_d3 dly_b d2 vss vss nmos_lvt nfin=2

* switch trim load onto the delay node
* Each load is an nMOS gate whose channel is tied to the inverted trim bit. A set bit pulls the
* channel low, so the gate sees inversion charge while d1r falls; a clear bit leaves it off.
Nmp_w0 trim0_n pw0 vdd vdd pmos_lvt nfin=1
Nmn_w0 trim0_n pw0 vss vss nmos_lvt nfin=1
Nmp_w1 trim1_n pw1 vdd vdd pmos_lvt nfin=1
Nmn_w1 trim1_n pw1 vss vss nmos_lvt nfin=1
* one unit, about 4 ps
Nmn_v0 trim0_n d1r trim0_n vss nmos_lvt nfin=4
* two units
Nmn_v1a trim1_n d1r trim1_n vss nmos_lvt nfin=4
Nmn_v1b trim1_n d1r trim1_n vss nmos_lvt nfin=4

* combine edge, delayed copy and enable
Nmp_c1 pulse_n refi vdd vdd pmos_lvt nfin=2
Nmp_c2 pulse_n dly_b vdd vdd pmos_lvt nfin=2
Nmp_c3 pulse_n gate_en vdd vdd pmos_lvt nfin=2
* three in series, so three fins each
Nmn_c1 pulse_n refi c1 vss nmos_lvt nfin=3
Nmn_c2 c1 dly_b c2 vss nmos_lvt nfin=3
Nmn_c3 c2 gate_en vss vss nmos_lvt nfin=3

* drive the seven selector inputs
* Fanout about 2.5 into seven NAND inputs of ten fins. The stage is kept at 28 fins because a
* smaller one speeds the stacked falling edge of pulse_n and widens the pulse by 3 to 4 ps.
Nmp_out pulse pulse_n vdd vdd pmos_lvt nfin=16
Nmn_out pulse pulse_n vss vss nmos_lvt nfin=12

* wire loads
Crefb refb vss {cwire}
Crefi refi vss {cwire}
Cgate_n gate_n vss {cwire}
Cgate_en gate_en vss {cwire}
Cd1 d1 vss {cwire}
Cd1r d1r vss {cwire}
Cd2 d2 vss {cwire}
Cdly_b dly_b vss {cwire}
Ctrim0_n trim0_n vss {cwire}
Ctrim1_n trim1_n vss {cwire}
Cc1 c1 vss {cwire}
Cc2 c2 vss {cwire}
Cpulse_n pulse_n vss {cwire}
Cpulse pulse vss {cwire}
.ends pulse_gen
