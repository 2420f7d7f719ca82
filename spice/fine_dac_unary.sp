* Unary fine current DAC

* coarse cell
* The source is 32 tracking sources side by side on the same gate, so a cell is worth 31 to 32
* tracking cells at every corner. A 2-stack of one-fin lvt devices on vbpf (the first cut) had
* 7 % sigma at the same current, and its error alone broke the re-centre jump.
.subckt dac_coarse_cell out code vblf vdd vss
Ncs src vblf vdd vdd pmos_sram nfin=1280 $ 32 tracking sources, about 5 uA
Nsw out code src vdd pmos_lvt nfin=2 $ two fins, so its drop at 5 uA stays small
Csrc src vss {cwire}
.ends dac_coarse_cell

* tracking cell
* About 160 nA sits in weak inversion at any size, where only fins lower the current's sigma
* (15 mV over root fins, times gm/I of 28 to 47 per V over the corners).
.subckt dac_track_cell out code vblf vdd vss
Ncs src vblf vdd vdd pmos_sram nfin=40 $ 12 % sigma at ff, 40 fins
Nsw out code src vdd pmos_lvt nfin=1 $ one fin, drop negligible at 160 nA
Csrc src vss {cwire}
.ends dac_track_cell

* The supplies come before the code lines. ngspice 45 reads a subcircuit call's tokens past the
* hundredth as parameters, so a vdd port there would be replaced by the parameter vdd.
.subckt fine_dac_unary vring vbp vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81
+ t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103

* gate filter
* Every gate that copies vbp sits on vbpf, a low-pass with its corner at 80 kHz, so the bias noise
* stays out of the ring. The capacitor goes to vdd, the source rail of every mirror device.
Rf vbp vbpf {1meg*rscale} $ with Cf, a corner of 80 kHz at typical
Cf vbpf vdd {2p*cscale} $ 2 pF, about 200 um2 of gate oxide beside the DAC

* base current
Nbase vring vbpf vdd vdd pmos_slvt nfin=45 $ as in fine_dac, most of the ring current

* segment bias
* Both segments copy the sram diode at vbl by fin count. The diode has the sources' flavour and
* current density, so the copy holds in weak inversion, and sram is the highest threshold the
* kit has, which leaves the diode 0.11 V of drain at ss. There the diode still loses a few % to
* its low drain voltage, so the step is largest at ss. The nmos copy is sram for the same
* reason, with its drains 0.1 V apart instead of 0.25 V with lvt.
Nlrefa lstack vbpf vdd vdd pmos_lvt nfin=4 $ 2-stack of 4 fins, about 20 uA at 4 % sigma
Nlrefb lref vbpf lstack vdd pmos_lvt nfin=4 $ lower half of the stack
Nlmn1 lref lref vss vss nmos_sram nfin=192 $ wide, so the 1:1 copy is within about 5 %
Nlmn2 vbl lref vss vss nmos_sram nfin=192 $ matches Nlmn1
Nlpd vbl vbl vdd vdd pmos_sram nfin=6750 $ 20 uA at the sources' density, sets the step
Clstack lstack vss {cwire}
Clref lref vss {cwire}
Cvbl vbl vss {cwire}

* segment gate filter
* Both segments copy vbl, so the chain's noise reaches the ring at about eight times its
* current. The filter keeps it out above 160 kHz and leaves the segments' ratio alone. Gate
* leakage through it lowers both segments by 3 to 4 %.
Rfl vbl vblf {1meg*rscale} $ with Cfl, a corner of 160 kHz at typical
Cfl vblf vdd {1p*cscale} $ 1 pF to vdd, the mirror's source rail

* coarse segment
xc0 vring c0 vblf vdd vss dac_coarse_cell
xc1 vring c1 vblf vdd vss dac_coarse_cell
xc2 vring c2 vblf vdd vss dac_coarse_cell
xc3 vring c3 vblf vdd vss dac_coarse_cell
xc4 vring c4 vblf vdd vss dac_coarse_cell
xc5 vring c5 vblf vdd vss dac_coarse_cell
xc6 vring c6 vblf vdd vss dac_coarse_cell
xc7 vring c7 vblf vdd vss dac_coarse_cell
xc8 vring c8 vblf vdd vss dac_coarse_cell
xc9 vring c9 vblf vdd vss dac_coarse_cell
xc10 vring c10 vblf vdd vss dac_coarse_cell
xc11 vring c11 vblf vdd vss dac_coarse_cell
xc12 vring c12 vblf vdd vss dac_coarse_cell
xc13 vring c13 vblf vdd vss dac_coarse_cell
xc14 vring c14 vblf vdd vss dac_coarse_cell
xc15 vring c15 vblf vdd vss dac_coarse_cell
xc16 vring c16 vblf vdd vss dac_coarse_cell
xc17 vring c17 vblf vdd vss dac_coarse_cell
xc18 vring c18 vblf vdd vss dac_coarse_cell
xc19 vring c19 vblf vdd vss dac_coarse_cell
xc20 vring c20 vblf vdd vss dac_coarse_cell
xc21 vring c21 vblf vdd vss dac_coarse_cell
xc22 vring c22 vblf vdd vss dac_coarse_cell
xc23 vring c23 vblf vdd vss dac_coarse_cell
xc24 vring c24 vblf vdd vss dac_coarse_cell
xc25 vring c25 vblf vdd vss dac_coarse_cell
xc26 vring c26 vblf vdd vss dac_coarse_cell
xc27 vring c27 vblf vdd vss dac_coarse_cell
xc28 vring c28 vblf vdd vss dac_coarse_cell

* tracking segment
xt0 vring t0 vblf vdd vss dac_track_cell
xt1 vring t1 vblf vdd vss dac_track_cell
xt2 vring t2 vblf vdd vss dac_track_cell
xt3 vring t3 vblf vdd vss dac_track_cell
xt4 vring t4 vblf vdd vss dac_track_cell
xt5 vring t5 vblf vdd vss dac_track_cell
xt6 vring t6 vblf vdd vss dac_track_cell
xt7 vring t7 vblf vdd vss dac_track_cell
xt8 vring t8 vblf vdd vss dac_track_cell
xt9 vring t9 vblf vdd vss dac_track_cell
xt10 vring t10 vblf vdd vss dac_track_cell
xt11 vring t11 vblf vdd vss dac_track_cell
xt12 vring t12 vblf vdd vss dac_track_cell
xt13 vring t13 vblf vdd vss dac_track_cell
xt14 vring t14 vblf vdd vss dac_track_cell
xt15 vring t15 vblf vdd vss dac_track_cell
xt16 vring t16 vblf vdd vss dac_track_cell
xt17 vring t17 vblf vdd vss dac_track_cell
xt18 vring t18 vblf vdd vss dac_track_cell
xt19 vring t19 vblf vdd vss dac_track_cell
xt20 vring t20 vblf vdd vss dac_track_cell
xt21 vring t21 vblf vdd vss dac_track_cell
xt22 vring t22 vblf vdd vss dac_track_cell
xt23 vring t23 vblf vdd vss dac_track_cell
xt24 vring t24 vblf vdd vss dac_track_cell
xt25 vring t25 vblf vdd vss dac_track_cell
xt26 vring t26 vblf vdd vss dac_track_cell
xt27 vring t27 vblf vdd vss dac_track_cell
xt28 vring t28 vblf vdd vss dac_track_cell
xt29 vring t29 vblf vdd vss dac_track_cell
xt30 vring t30 vblf vdd vss dac_track_cell
xt31 vring t31 vblf vdd vss dac_track_cell
xt32 vring t32 vblf vdd vss dac_track_cell
xt33 vring t33 vblf vdd vss dac_track_cell
xt34 vring t34 vblf vdd vss dac_track_cell
xt35 vring t35 vblf vdd vss dac_track_cell
xt36 vring t36 vblf vdd vss dac_track_cell
xt37 vring t37 vblf vdd vss dac_track_cell
xt38 vring t38 vblf vdd vss dac_track_cell
xt39 vring t39 vblf vdd vss dac_track_cell
xt40 vring t40 vblf vdd vss dac_track_cell
xt41 vring t41 vblf vdd vss dac_track_cell
xt42 vring t42 vblf vdd vss dac_track_cell
xt43 vring t43 vblf vdd vss dac_track_cell
xt44 vring t44 vblf vdd vss dac_track_cell
xt45 vring t45 vblf vdd vss dac_track_cell
xt46 vring t46 vblf vdd vss dac_track_cell
xt47 vring t47 vblf vdd vss dac_track_cell
xt48 vring t48 vblf vdd vss dac_track_cell
xt49 vring t49 vblf vdd vss dac_track_cell
xt50 vring t50 vblf vdd vss dac_track_cell
xt51 vring t51 vblf vdd vss dac_track_cell
xt52 vring t52 vblf vdd vss dac_track_cell
xt53 vring t53 vblf vdd vss dac_track_cell
xt54 vring t54 vblf vdd vss dac_track_cell
xt55 vring t55 vblf vdd vss dac_track_cell
xt56 vring t56 vblf vdd vss dac_track_cell
xt57 vring t57 vblf vdd vss dac_track_cell
xt58 vring t58 vblf vdd vss dac_track_cell
xt59 vring t59 vblf vdd vss dac_track_cell
xt60 vring t60 vblf vdd vss dac_track_cell
xt61 vring t61 vblf vdd vss dac_track_cell
xt62 vring t62 vblf vdd vss dac_track_cell
xt63 vring t63 vblf vdd vss dac_track_cell
xt64 vring t64 vblf vdd vss dac_track_cell
xt65 vring t65 vblf vdd vss dac_track_cell
xt66 vring t66 vblf vdd vss dac_track_cell
xt67 vring t67 vblf vdd vss dac_track_cell
xt68 vring t68 vblf vdd vss dac_track_cell
xt69 vring t69 vblf vdd vss dac_track_cell
xt70 vring t70 vblf vdd vss dac_track_cell
xt71 vring t71 vblf vdd vss dac_track_cell
xt72 vring t72 vblf vdd vss dac_track_cell
xt73 vring t73 vblf vdd vss dac_track_cell
xt74 vring t74 vblf vdd vss dac_track_cell
xt75 vring t75 vblf vdd vss dac_track_cell
xt76 vring t76 vblf vdd vss dac_track_cell
xt77 vring t77 vblf vdd vss dac_track_cell
xt78 vring t78 vblf vdd vss dac_track_cell
xt79 vring t79 vblf vdd vss dac_track_cell
xt80 vring t80 vblf vdd vss dac_track_cell
xt81 vring t81 vblf vdd vss dac_track_cell
xt82 vring t82 vblf vdd vss dac_track_cell
xt83 vring t83 vblf vdd vss dac_track_cell
xt84 vring t84 vblf vdd vss dac_track_cell
xt85 vring t85 vblf vdd vss dac_track_cell
xt86 vring t86 vblf vdd vss dac_track_cell
xt87 vring t87 vblf vdd vss dac_track_cell
xt88 vring t88 vblf vdd vss dac_track_cell
xt89 vring t89 vblf vdd vss dac_track_cell
xt90 vring t90 vblf vdd vss dac_track_cell
xt91 vring t91 vblf vdd vss dac_track_cell
xt92 vring t92 vblf vdd vss dac_track_cell
xt93 vring t93 vblf vdd vss dac_track_cell
xt94 vring t94 vblf vdd vss dac_track_cell
xt95 vring t95 vblf vdd vss dac_track_cell
xt96 vring t96 vblf vdd vss dac_track_cell
xt97 vring t97 vblf vdd vss dac_track_cell
xt98 vring t98 vblf vdd vss dac_track_cell
xt99 vring t99 vblf vdd vss dac_track_cell
xt100 vring t100 vblf vdd vss dac_track_cell
xt101 vring t101 vblf vdd vss dac_track_cell
xt102 vring t102 vblf vdd vss dac_track_cell
xt103 vring t103 vblf vdd vss dac_track_cell

Cvring vring vss {cwire}
.ends fine_dac_unary
