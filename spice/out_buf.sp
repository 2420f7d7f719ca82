* Clock root driver

.subckt out_buf in out vdd vss

* Taper by about three per stage into the root load
Nmp1 mid1 in vdd vdd pmos_lvt nfin=2 $ light load on the selector
Nmn1 mid1 in vss vss nmos_lvt nfin=2 $ matched to the pull-up for duty
Nmp2 mid2 mid1 vdd vdd pmos_lvt nfin=6 $ fanout of three
Nmn2 mid2 mid1 vss vss nmos_lvt nfin=6 $ matched to the pull-up for duty
Nmp3 mid3 mid2 vdd vdd pmos_lvt nfin=16 $ fanout of three
Nmn3 mid3 mid2 vss vss nmos_lvt nfin=16 $ matched to the pull-up for duty
Nmp4 out mid3 vdd vdd pmos_lvt nfin=40 $ 50 fF root in under 15 ps
Nmn4 out mid3 vss vss nmos_lvt nfin=40 $ matched to the pull-up for duty

* Wire loads
Cmid1 mid1 vss {cwire}
Cmid2 mid2 vss {cwire}
Cmid3 mid3 vss {cwire}
Cout out vss {cwire}

.ends out_buf
