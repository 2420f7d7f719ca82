* Unary fine current DAC

* coarse cell
* The 2-stack has the tracking reference's structure, so a cell stays worth 27 to 34 tracking
* cells over the corners. A single fin would carry twice the current at 10 to 12 % sigma, and
* the cell's error is most of the re-centre jump.
.subckt dac_coarse_cell out code vbpf vdd vss
Ncsa stack vbpf vdd vdd pmos_lvt nfin=1 $ 2-stack, 0.43 to 0.47 % of f
Ncsb src vbpf stack vdd pmos_lvt nfin=1
Nsw out code src vdd pmos_lvt nfin=1 $ off while code is high
Cstack stack vss {cwire}
Csrc src vss {cwire}
.ends dac_coarse_cell

* tracking cell
* About 160 nA sits in weak inversion at any size, where only fins lower the current's sigma.
.subckt dac_track_cell out code vbl vdd vss
Ncs src vbl vdd vdd pmos_sram nfin=16 $ 16 fins keep sigma near 18 % at ff
Nsw out code src vdd pmos_lvt nfin=1 $ off while code is high
Csrc src vss {cwire}
.ends dac_track_cell

* The supplies come before the code lines. ngspice 45 reads a subcircuit call's tokens past the
* hundredth as parameters, so a vdd port there would be replaced by the parameter vdd.
.subckt fine_dac_unary vring vbp vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37
+ t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60
+ t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83
+ t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95

* gate filter
* Every gate that copies vbp sits on vbpf, a low-pass with its corner at 80 kHz, so the bias noise
* stays out of the ring. The capacitor goes to vdd, the source rail of every mirror device.
Rf vbp vbpf {1meg*rscale} $ with Cf, a corner of 80 kHz at typical
Cf vbpf vdd {2p*cscale} $ 2 pF, about 200 um2 of gate oxide beside the DAC

* base current
Nbase vring vbpf vdd vdd pmos_slvt nfin=45 $ as in fine_dac, most of the ring current

* tracking bias
* The reference is four coarse cells wide, and the sram diode at vbl gives each tracking cell
* about 1/125 of it. The diode has the tracking source's flavour and current density, so the
* ratio holds in weak inversion, and sram leaves the diode 0.13 V of drain at ss. The nmos
* copy is sram for the same reason, with its drains 0.1 V apart instead of 0.25 V.
Nlrefa lstack vbpf vdd vdd pmos_lvt nfin=4 $ about 20 uA, 4 % sigma
Nlrefb lref vbpf lstack vdd pmos_lvt nfin=4
Nlmn1 lref lref vss vss nmos_sram nfin=192 $ wide, so 1:1 within about 5 %
Nlmn2 vbl lref vss vss nmos_sram nfin=192
Nlpd vbl vbl vdd vdd pmos_sram nfin=2540 $ sets the tracking step, 0.0139 % of f at tt
Clstack lstack vss {cwire}
Clref lref vss {cwire}
Cvbl vbl vss {cwire}

* coarse segment
xc0 vring c0 vbpf vdd vss dac_coarse_cell
xc1 vring c1 vbpf vdd vss dac_coarse_cell
xc2 vring c2 vbpf vdd vss dac_coarse_cell
xc3 vring c3 vbpf vdd vss dac_coarse_cell
xc4 vring c4 vbpf vdd vss dac_coarse_cell
xc5 vring c5 vbpf vdd vss dac_coarse_cell
xc6 vring c6 vbpf vdd vss dac_coarse_cell
xc7 vring c7 vbpf vdd vss dac_coarse_cell
xc8 vring c8 vbpf vdd vss dac_coarse_cell
xc9 vring c9 vbpf vdd vss dac_coarse_cell
xc10 vring c10 vbpf vdd vss dac_coarse_cell
xc11 vring c11 vbpf vdd vss dac_coarse_cell
xc12 vring c12 vbpf vdd vss dac_coarse_cell
xc13 vring c13 vbpf vdd vss dac_coarse_cell
xc14 vring c14 vbpf vdd vss dac_coarse_cell
xc15 vring c15 vbpf vdd vss dac_coarse_cell
xc16 vring c16 vbpf vdd vss dac_coarse_cell
xc17 vring c17 vbpf vdd vss dac_coarse_cell
xc18 vring c18 vbpf vdd vss dac_coarse_cell
xc19 vring c19 vbpf vdd vss dac_coarse_cell
xc20 vring c20 vbpf vdd vss dac_coarse_cell
xc21 vring c21 vbpf vdd vss dac_coarse_cell
xc22 vring c22 vbpf vdd vss dac_coarse_cell
xc23 vring c23 vbpf vdd vss dac_coarse_cell
xc24 vring c24 vbpf vdd vss dac_coarse_cell
xc25 vring c25 vbpf vdd vss dac_coarse_cell
xc26 vring c26 vbpf vdd vss dac_coarse_cell

* tracking segment
xt0 vring t0 vbl vdd vss dac_track_cell
xt1 vring t1 vbl vdd vss dac_track_cell
xt2 vring t2 vbl vdd vss dac_track_cell
xt3 vring t3 vbl vdd vss dac_track_cell
xt4 vring t4 vbl vdd vss dac_track_cell
xt5 vring t5 vbl vdd vss dac_track_cell
xt6 vring t6 vbl vdd vss dac_track_cell
xt7 vring t7 vbl vdd vss dac_track_cell
xt8 vring t8 vbl vdd vss dac_track_cell
xt9 vring t9 vbl vdd vss dac_track_cell
xt10 vring t10 vbl vdd vss dac_track_cell
xt11 vring t11 vbl vdd vss dac_track_cell
xt12 vring t12 vbl vdd vss dac_track_cell
xt13 vring t13 vbl vdd vss dac_track_cell
xt14 vring t14 vbl vdd vss dac_track_cell
xt15 vring t15 vbl vdd vss dac_track_cell
xt16 vring t16 vbl vdd vss dac_track_cell
xt17 vring t17 vbl vdd vss dac_track_cell
xt18 vring t18 vbl vdd vss dac_track_cell
xt19 vring t19 vbl vdd vss dac_track_cell
xt20 vring t20 vbl vdd vss dac_track_cell
xt21 vring t21 vbl vdd vss dac_track_cell
xt22 vring t22 vbl vdd vss dac_track_cell
xt23 vring t23 vbl vdd vss dac_track_cell
xt24 vring t24 vbl vdd vss dac_track_cell
xt25 vring t25 vbl vdd vss dac_track_cell
xt26 vring t26 vbl vdd vss dac_track_cell
xt27 vring t27 vbl vdd vss dac_track_cell
xt28 vring t28 vbl vdd vss dac_track_cell
xt29 vring t29 vbl vdd vss dac_track_cell
xt30 vring t30 vbl vdd vss dac_track_cell
xt31 vring t31 vbl vdd vss dac_track_cell
xt32 vring t32 vbl vdd vss dac_track_cell
xt33 vring t33 vbl vdd vss dac_track_cell
xt34 vring t34 vbl vdd vss dac_track_cell
xt35 vring t35 vbl vdd vss dac_track_cell
xt36 vring t36 vbl vdd vss dac_track_cell
xt37 vring t37 vbl vdd vss dac_track_cell
xt38 vring t38 vbl vdd vss dac_track_cell
xt39 vring t39 vbl vdd vss dac_track_cell
xt40 vring t40 vbl vdd vss dac_track_cell
xt41 vring t41 vbl vdd vss dac_track_cell
xt42 vring t42 vbl vdd vss dac_track_cell
xt43 vring t43 vbl vdd vss dac_track_cell
xt44 vring t44 vbl vdd vss dac_track_cell
xt45 vring t45 vbl vdd vss dac_track_cell
xt46 vring t46 vbl vdd vss dac_track_cell
xt47 vring t47 vbl vdd vss dac_track_cell
xt48 vring t48 vbl vdd vss dac_track_cell
xt49 vring t49 vbl vdd vss dac_track_cell
xt50 vring t50 vbl vdd vss dac_track_cell
xt51 vring t51 vbl vdd vss dac_track_cell
xt52 vring t52 vbl vdd vss dac_track_cell
xt53 vring t53 vbl vdd vss dac_track_cell
xt54 vring t54 vbl vdd vss dac_track_cell
xt55 vring t55 vbl vdd vss dac_track_cell
xt56 vring t56 vbl vdd vss dac_track_cell
xt57 vring t57 vbl vdd vss dac_track_cell
xt58 vring t58 vbl vdd vss dac_track_cell
xt59 vring t59 vbl vdd vss dac_track_cell
xt60 vring t60 vbl vdd vss dac_track_cell
xt61 vring t61 vbl vdd vss dac_track_cell
xt62 vring t62 vbl vdd vss dac_track_cell
xt63 vring t63 vbl vdd vss dac_track_cell
xt64 vring t64 vbl vdd vss dac_track_cell
xt65 vring t65 vbl vdd vss dac_track_cell
xt66 vring t66 vbl vdd vss dac_track_cell
xt67 vring t67 vbl vdd vss dac_track_cell
xt68 vring t68 vbl vdd vss dac_track_cell
xt69 vring t69 vbl vdd vss dac_track_cell
xt70 vring t70 vbl vdd vss dac_track_cell
xt71 vring t71 vbl vdd vss dac_track_cell
xt72 vring t72 vbl vdd vss dac_track_cell
xt73 vring t73 vbl vdd vss dac_track_cell
xt74 vring t74 vbl vdd vss dac_track_cell
xt75 vring t75 vbl vdd vss dac_track_cell
xt76 vring t76 vbl vdd vss dac_track_cell
xt77 vring t77 vbl vdd vss dac_track_cell
xt78 vring t78 vbl vdd vss dac_track_cell
xt79 vring t79 vbl vdd vss dac_track_cell
xt80 vring t80 vbl vdd vss dac_track_cell
xt81 vring t81 vbl vdd vss dac_track_cell
xt82 vring t82 vbl vdd vss dac_track_cell
xt83 vring t83 vbl vdd vss dac_track_cell
xt84 vring t84 vbl vdd vss dac_track_cell
xt85 vring t85 vbl vdd vss dac_track_cell
xt86 vring t86 vbl vdd vss dac_track_cell
xt87 vring t87 vbl vdd vss dac_track_cell
xt88 vring t88 vbl vdd vss dac_track_cell
xt89 vring t89 vbl vdd vss dac_track_cell
xt90 vring t90 vbl vdd vss dac_track_cell
xt91 vring t91 vbl vdd vss dac_track_cell
xt92 vring t92 vbl vdd vss dac_track_cell
xt93 vring t93 vbl vdd vss dac_track_cell
xt94 vring t94 vbl vdd vss dac_track_cell
xt95 vring t95 vbl vdd vss dac_track_cell

Cvring vring vss {cwire}
.ends fine_dac_unary
