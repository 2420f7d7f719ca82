* Band capacitor bank
.subckt capbank node b0 b1 b2 b3 b4 b5 vss

* 2 fF units give about 5.8:1 in frequency over the code range.
* Switch fins scale with the capacitor, so every bit has the same RC.

* bit 0
C0 node x0 {2e-15*cscale}
Nsw0 x0 b0 vss vss nmos_lvt nfin=3
Cx0 x0 vss {cwire}

* bit 1
C1 node x1 {4e-15*cscale}
Nsw1 x1 b1 vss vss nmos_lvt nfin=6
Cx1 x1 vss {cwire}

* bit 2
C2 node x2 {8e-15*cscale}
Nsw2 x2 b2 vss vss nmos_lvt nfin=12
Cx2 x2 vss {cwire}

* bit 3
C3 node x3 {16e-15*cscale}
Nsw3 x3 b3 vss vss nmos_lvt nfin=24
Cx3 x3 vss {cwire}

* bit 4
C4 node x4 {32e-15*cscale}
Nsw4 x4 b4 vss vss nmos_lvt nfin=48
Cx4 x4 vss {cwire}

* bit 5
C5 node x5 {64e-15*cscale}
Nsw5 x5 b5 vss vss nmos_lvt nfin=96
Cx5 x5 vss {cwire}
.ends capbank
