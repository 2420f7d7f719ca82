* Constant-gm bias
.subckt bias vbp vdd vss

* beta multiplier
* Stacked pmos match the DAC units and raise output resistance.
* Wide nmos stay near weak inversion, which leaves Nn2 drain headroom at low vdd.
* The DAC copies vbp into vring, so the bias noise reaches the ring at the mirror gain. Twice
* the first cut's branch current at the same vbp cut its share of the fallback jitter from 3.7
* to 2.5 ps. Eight times stiffened vbp too far, and the quarter response at ss lost a third of
* its slope.
Np1a pa vbp vdd vdd pmos_lvt nfin=4
Np1b vbp vbp pa vdd pmos_lvt nfin=4
Np2a pb vbp vdd vdd pmos_lvt nfin=4
Np2b vn vbp pb vdd pmos_lvt nfin=4
Nn1 vn vn vss vss nmos_lvt nfin=8
Nn2 vbp vn rtop vss nmos_lvt nfin=64
* about 22 uA a branch at tt
R1 rtop vss {3500*rscale}

* start-up
* The long rvt pull-up stays well below the detector current once vn is up.
Nsu1 su1 vss vdd vdd pmos_rvt nfin=1
Nsu2 su2 vss su1 vdd pmos_rvt nfin=1
Nsu3 kick vss su2 vdd pmos_rvt nfin=1
Nsx kick vn vss vss nmos_lvt nfin=4
Nst vbp kick vss vss nmos_rvt nfin=1

Cpa pa vss {cwire}
Cpb pb vss {cwire}
Cvn vn vss {cwire}
Crtop rtop vss {cwire}
Csu1 su1 vss {cwire}
Csu2 su2 vss {cwire}
Ckick kick vss {cwire}
Cvbp vbp vss {cwire}
.ends bias
