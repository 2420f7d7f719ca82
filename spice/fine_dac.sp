* Fine current DAC
.subckt fine_dac vring fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 vbp vdd vss

* gate filter
* The bias devices' noise reaches the ring at the mirror gain, so every gate of the DAC sits on
* vbpf, which holds vbp through a low-pass with its corner at 80 kHz, far below the injection
* lock's bandwidth. The capacitor goes to vdd, the source rail of every mirror device, so a
* supply step keeps their gate-source voltage at first. The sequencer waits for it to charge.
Rf vbp vbpf {1meg*rscale} $ with Cf, a corner of 80 kHz at typical
Cf vbpf vdd {2p*cscale} $ 2 pF, about 200 um2 of gate oxide beside the DAC

* base current
* A single slvt device keeps the fine share larger at the hot corner, where the ring gains least from current.
Nbase vring vbpf vdd vdd pmos_slvt nfin=45

* low segment bias
* The diode runs at a lower drain voltage than the bit sources, so 41 fins give 1/32 of an upper unit.
Nlrefa lstack vbpf vdd vdd pmos_lvt nfin=1
Nlrefb lref vbpf lstack vdd pmos_lvt nfin=1
Nlmn1 lref lref vss vss nmos_lvt nfin=2
Nlmn2 vbl lref vss vss nmos_lvt nfin=2
Nlpd vbl vbl vdd vdd pmos_lvt nfin=41
Clstack lstack vss {cwire}
Clref lref vss {cwire}
Cvbl vbl vss {cwire}

* bit 0
Ncs0 src0 vbl vdd vdd pmos_lvt nfin=1
Nsw0 vring fn0 src0 vdd pmos_lvt nfin=1
Csrc0 src0 vss {cwire}

* bit 1
Ncs1 src1 vbl vdd vdd pmos_lvt nfin=2
Nsw1 vring fn1 src1 vdd pmos_lvt nfin=2
Csrc1 src1 vss {cwire}

* bit 2
Ncs2 src2 vbl vdd vdd pmos_lvt nfin=4
Nsw2 vring fn2 src2 vdd pmos_lvt nfin=4
Csrc2 src2 vss {cwire}

* bit 3
Ncs3 src3 vbl vdd vdd pmos_lvt nfin=8
Nsw3 vring fn3 src3 vdd pmos_lvt nfin=8
Csrc3 src3 vss {cwire}

* bit 4
Ncs4 src4 vbl vdd vdd pmos_lvt nfin=16
Nsw4 vring fn4 src4 vdd pmos_lvt nfin=16
Csrc4 src4 vss {cwire}

* bit 5
* Upper units are stacked like the bias diode, so they track it.
Ncs5a stack5 vbpf vdd vdd pmos_lvt nfin=1
Ncs5b src5 vbpf stack5 vdd pmos_lvt nfin=1
Cstack5 stack5 vss {cwire}
Nsw5 vring fn5 src5 vdd pmos_lvt nfin=1
Csrc5 src5 vss {cwire}

* bit 6
Ncs6a stack6 vbpf vdd vdd pmos_lvt nfin=2
Ncs6b src6 vbpf stack6 vdd pmos_lvt nfin=2
Cstack6 stack6 vss {cwire}
Nsw6 vring fn6 src6 vdd pmos_lvt nfin=2
Csrc6 src6 vss {cwire}

* bit 7
Ncs7a stack7 vbpf vdd vdd pmos_lvt nfin=4
Ncs7b src7 vbpf stack7 vdd pmos_lvt nfin=4
Cstack7 stack7 vss {cwire}
Nsw7 vring fn7 src7 vdd pmos_lvt nfin=4
Csrc7 src7 vss {cwire}

* bit 8
Ncs8a stack8 vbpf vdd vdd pmos_lvt nfin=8
Ncs8b src8 vbpf stack8 vdd pmos_lvt nfin=8
Cstack8 stack8 vss {cwire}
Nsw8 vring fn8 src8 vdd pmos_lvt nfin=8
Csrc8 src8 vss {cwire}

* bit 9
Ncs9a stack9 vbpf vdd vdd pmos_lvt nfin=16
Ncs9b src9 vbpf stack9 vdd pmos_lvt nfin=16
Cstack9 stack9 vss {cwire}
Nsw9 vring fn9 src9 vdd pmos_lvt nfin=16
Csrc9 src9 vss {cwire}

Cvring vring vss {cwire}
.ends fine_dac
