* Constant-gm bias
.subckt bias vbp vdd vss

* beta multiplier
* Both pmos drains sit above vbp (z through Nf, q through Nq), so Nn2 keeps 0.2 V at the slow
* corner and neither pmos sees its drain voltage move with the supply.
Np1a pa vbp vdd vdd pmos_lvt nfin=2 $ stacked like the DAC units, which copy it
Np1b z vbp pa vdd pmos_lvt nfin=2 $ stacked like the DAC units, which copy it
Np2a pb vbp vdd vdd pmos_lvt nfin=2 $ equal to Np1, so the branches carry one current
Np2b q vbp pb vdd pmos_lvt nfin=2 $ equal to Np1, so the branches carry one current
Nq q vbp vn vdd pmos_slvt nfin=4 $ holds q one slvt gate drop above vbp, near z
Nn1 vn vn vss vss nmos_slvt nfin=4 $ slvt keeps vn low enough for Nq at the slow corner
Nn2a z vn m vss nmos_slvt nfin=64 $ wide upper device keeps m still while z follows vdd
Nn2b m vn rtop vss nmos_slvt nfin=32 $ eight times Nn1, which sets the current with R1
R1 rtop vss {6800*rscale} $ about 10 uA a branch at tt

* level shift to vbp
* Nf closes the diode loop from z, so vbp is a low-impedance node that the DAC's gate filters
* draw on. The capacitor goes to vdd so that vbp follows a supply step.
Nf vdd z vbp vss nmos_lvt nfin=8 $ puts z about 0.2 V above vbp at the slow corner
Nfs vbp vn vss vss nmos_slvt nfin=2 $ a few uA, also sinks the filters' charge at power-up
Cdec vbp vdd {3f*cscale} $ decoupling, small so that vbp settles within 0.5 ns

* start-up, released once vn is up
Nsu1 su1 vn vdd vdd pmos_rvt nfin=1 $ three weak rvt in series, gated by vn
Nsu2 su2 vn su1 vdd pmos_rvt nfin=1 $ three weak rvt in series, gated by vn
Nsu3 kick vn su2 vdd pmos_rvt nfin=1 $ three weak rvt in series, gated by vn
Nsx kick vn vss vss nmos_slvt nfin=4 $ holds kick under 30 mV once the bias runs
Nst vbp kick vss vss nmos_lvt nfin=1 $ one fin: four pulled vbp down 0.35 V in 30 ps at ff, faster than the transient could follow

Cpa pa vss {cwire}
Cpb pb vss {cwire}
Cq q vss {cwire}
Cz z vss {cwire}
Cm m vss {cwire}
Cvn vn vss {cwire}
Crtop rtop vss {cwire}
Csu1 su1 vss {cwire}
Csu2 su2 vss {cwire}
Ckick kick vss {cwire}
Cvbp vbp vss {cwire}
.ends bias
