* Constant-gm bias
.subckt bias vbp vdd vss

* beta multiplier
* Stacked pmos match the DAC units and raise output resistance.
* Wide nmos stay near weak inversion, which leaves Nn2 drain headroom at low vdd.
Np1a pa vbp vdd vdd pmos_lvt nfin=2
Np1b vbp vbp pa vdd pmos_lvt nfin=2
Np2a pb vbp vdd vdd pmos_lvt nfin=2
Np2b vn vbp pb vdd pmos_lvt nfin=2
Nn1 vn vn vss vss nmos_lvt nfin=4
Nn2 vbp vn rtop vss nmos_lvt nfin=32
* about 11 uA a branch at tt
R1 rtop vss {7000*rscale}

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
