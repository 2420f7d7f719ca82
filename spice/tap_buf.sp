* Ring tap buffer

* The pair swings 0 to vring only, so it drives PMOS gates. Each input PMOS
* is strongly on near 0 V and weak near vring, and the NMOS mirror subtracts
* the two currents, so amp rises and falls with the same drive.
.subckt tap_buf inp inn out vdd vss

* input pair, no tail
Nminp mirror inp vdd vdd pmos_lvt nfin=2
Nminn amp inn vdd vdd pmos_lvt nfin=2
Cmirror mirror vss {cwire}

* mirror load
Nmdiode mirror mirror vss vss nmos_lvt nfin=2
Nmcopy amp mirror vss vss nmos_lvt nfin=2
Camp amp vss {cwire}

* restore to full swing
Nmp1 mid amp vdd vdd pmos_lvt nfin=2
Nmn1 mid amp vss vss nmos_lvt nfin=2
Cmid mid vss {cwire}
Nmp2 out mid vdd vdd pmos_lvt nfin=4
Nmn2 out mid vss vss nmos_lvt nfin=4
Cout out vss {cwire}
.ends tap_buf
