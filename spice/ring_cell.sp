* Ring delay cell
.subckt ring_cell inp inn outp outn vring vss

* main inverters
* Wide devices set the node capacitance, so the ring draws about 0.8 mA.
Nmp1 outp inn vring vring pmos_lvt nfin=120
Nmn1 outp inn vss vss nmos_lvt nfin=120
Nmp2 outn inp vring vring pmos_lvt nfin=120
Nmn2 outn inp vss vss nmos_lvt nfin=120

* cross-coupled latch
* Half the main width holds the pair complementary without stalling it.
Nlp1 outp outn vring vring pmos_lvt nfin=60
Nln1 outp outn vss vss nmos_lvt nfin=60
Nlp2 outn outp vring vring pmos_lvt nfin=60
Nln2 outn outp vss vss nmos_lvt nfin=60

Coutp outp vss {cwire}
Coutn outn vss {cwire}
.ends ring_cell
