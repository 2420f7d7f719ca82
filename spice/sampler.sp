* StrongARM sampler

* The ring pair crosses at 0.15-0.35 V, which leaves an NMOS input with
* under 0.35 V of gate drive at ss. A PMOS input sees vdd minus that
* common mode (0.3-0.5 V), so the StrongARM is built upside down: PMOS tail
* and input pair, outputs reset low and one rises at the decision.
.subckt sampler inp inn clk q vdd vss

* strobe inverter, the only load on the shared strobe net
Nmpstrobe clkb clk vdd vdd pmos_lvt nfin=3
Nmnstrobe clkb clk vss vss nmos_lvt nfin=4
Cclkb clkb vss {cwire}

* tail
* Two fins for the two-fin pair, so it runs at high gm/Id
Nmtail tail clkb vdd vdd pmos_lvt nfin=2
Ctail tail vss {cwire}

* input pair, slvt for gate drive at the highest common mode
* Two fins keep the kickback into the ring small. The sampler fires at the
* crossing, and two 16-fin devices in series slowed the ring by about 35 ps
* every strobe, 1.7 % at 2.9 GHz. The offset is then 48.8 mV (tt) and 51.0 mV
* (ss) at 3 sigma.
Nminp xn inp tail vdd pmos_slvt nfin=2
Nminn xp inn tail vdd pmos_slvt nfin=2
Cxn xn vss {cwire}
Cxp xp vss {cwire}

* regenerative latch
* The PMOS pair is the second offset source. slvt and nfin=8 give the
* lowest input-referred share, wider fins raise its gain more than they cut sigma.
Nmlatchpn decn decp xn vdd pmos_slvt nfin=8
Nmlatchpp decp decn xp vdd pmos_slvt nfin=8
* rvt turns the NMOS on later in the rise, so its mismatch counts less
Nmlatchnn decn decp vss vss nmos_rvt nfin=4
Nmlatchnp decp decn vss vss nmos_rvt nfin=4
Cdecn decn vss {cwire}
Cdecp decp vss {cwire}

* reset low while the strobe is low
* xn and xp are left to settle near |vtp| through the latch PMOS. Clearing
* them to vss made the latch PMOS offset about 40 % larger.
Nmresetdn decn clkb vss vss nmos_lvt nfin=1
Nmresetdp decp clkb vss vss nmos_lvt nfin=1

* NOR set-reset latch, holds q while both outputs are reset low
Nmpq1 qmid decn vdd vdd pmos_lvt nfin=3
Nmpq2 q qb qmid vdd pmos_lvt nfin=3
Nmnq1 q decn vss vss nmos_lvt nfin=2
Nmnq2 q qb vss vss nmos_lvt nfin=2
Nmpqb1 qbmid decp vdd vdd pmos_lvt nfin=3
Nmpqb2 qb q qbmid vdd pmos_lvt nfin=3
Nmnqb1 qb decp vss vss nmos_lvt nfin=2
Nmnqb2 qb q vss vss nmos_lvt nfin=2
Cqmid qmid vss {cwire}
Cqbmid qbmid vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends sampler
