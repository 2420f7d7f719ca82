* Fine current DAC
.subckt fine_dac vring fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 vbp vdd vss

* base reference
* The base takes its gate from a copy of the bias current in a low-density rvt diode. A slvt
* base on that gate gives more current at ff and less at ss, as the ring needs, and vbase
* sits 0.4 V up, where the sinks below it have room.
Nbra bra vbp vdd vdd pmos_lvt nfin=1 $ one bit 5 unit of the bias current
Nbrb brb vbp bra vdd pmos_lvt nfin=1 $ one bit 5 unit of the bias current
Nbrq brb vbp vbn vdd pmos_slvt nfin=4 $ holds brb above vbp, as Nq does in the bias
Nbn1 vbn vbn vss vss nmos_lvt nfin=2 $ diode for the two sinks below
Nbn2a vbase vbn bn2 vss nmos_lvt nfin=64 $ wide upper device for output resistance
Nbn2b bn2 vbn vss vss nmos_lvt nfin=16 $ eight times the copy, so vbase settles within 0.5 ns
Nbd vbase vbase vdd vdd pmos_rvt nfin=64 $ low density sets the corner spread of the base
Nvcsa vcas vbn vcs vss nmos_lvt nfin=64 $ wide upper device for output resistance
Nvcsb vcs vbn vss vss nmos_lvt nfin=16 $ eight times the copy, so vcas settles within 0.5 ns
Ncd vcas vcas vdd vdd pmos_lvt nfin=8 $ vcas one lvt drop below vdd, which tracks the supply
Cbra bra vss {cwire}
Cbrb brb vss {cwire}
Cvbn vbn vss {cwire}
Cbn2 bn2 vss {cwire}
Cvbase vbase vss {cwire}
Cvcs vcs vss {cwire}
Cvcas vcas vss {cwire}

* base current
* The cascode holds the base drain at a fixed drop from vdd, so the base no longer sees
* vdd - vring grow with the supply. It leaves the base 0.13 V and itself 0.18 V at ss.
Nbase x vbase vdd vdd pmos_slvt nfin=245 $ mid-code current within 6 % of the old base at every corner
Ncas vring vcas x vdd pmos_slvt nfin=400 $ wide, so its gate drop stays small
Cx x vss {cwire}

* low segment bias
* The diode runs at a lower drain voltage than the bit sources, so 41 fins give 1/32 of an upper unit.
Nlrefa lstack vbp vdd vdd pmos_lvt nfin=1
Nlrefb lref vbp lstack vdd pmos_lvt nfin=1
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
Ncs5a stack5 vbp vdd vdd pmos_lvt nfin=1
Ncs5b src5 vbp stack5 vdd pmos_lvt nfin=1
Cstack5 stack5 vss {cwire}
Nsw5 vring fn5 src5 vdd pmos_lvt nfin=1
Csrc5 src5 vss {cwire}

* bit 6
Ncs6a stack6 vbp vdd vdd pmos_lvt nfin=2
Ncs6b src6 vbp stack6 vdd pmos_lvt nfin=2
Cstack6 stack6 vss {cwire}
Nsw6 vring fn6 src6 vdd pmos_lvt nfin=2
Csrc6 src6 vss {cwire}

* bit 7
Ncs7a stack7 vbp vdd vdd pmos_lvt nfin=4
Ncs7b src7 vbp stack7 vdd pmos_lvt nfin=4
Cstack7 stack7 vss {cwire}
Nsw7 vring fn7 src7 vdd pmos_lvt nfin=4
Csrc7 src7 vss {cwire}

* bit 8
Ncs8a stack8 vbp vdd vdd pmos_lvt nfin=8
Ncs8b src8 vbp stack8 vdd pmos_lvt nfin=8
Cstack8 stack8 vss {cwire}
Nsw8 vring fn8 src8 vdd pmos_lvt nfin=8
Csrc8 src8 vss {cwire}

* bit 9
Ncs9a stack9 vbp vdd vdd pmos_lvt nfin=16
Ncs9b src9 vbp stack9 vdd pmos_lvt nfin=16
Cstack9 stack9 vss {cwire}
Nsw9 vring fn9 src9 vdd pmos_lvt nfin=16
Csrc9 src9 vss {cwire}

Cvring vring vss {cwire}
.ends fine_dac
