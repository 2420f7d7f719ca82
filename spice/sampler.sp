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

* output inverters
* Each StrongARM output drives only its own inverter, so both see the same load whatever the
* latch holds. A NOR latch on decn and decp loaded the held side and repeated its last answer
* for a 1 mV input at ss.
* Two p fins to one n put the threshold near 0.36 V, above the 0.33 V that both outputs reach
* together at ss before the rvt pair parts them, so only the winner's inverter switches.
Nmpbufn decnb decn vdd vdd pmos_lvt nfin=2
Nmnbufn decnb decn vss vss nmos_lvt nfin=1
Nmpbufp decpb decp vdd vdd pmos_lvt nfin=2
Nmnbufp decpb decp vss vss nmos_lvt nfin=1
Cdecnb decnb vss {cwire}
Cdecpb decpb vss {cwire}

* NAND set-reset latch, holds q while both inverted outputs are high
* decpb low sets q. Single two-fin pull-ups give about the drive of the NOR's stacked three-fin pair.
Nmpq1 q decpb vdd vdd pmos_lvt nfin=2
Nmpq2 q qb vdd vdd pmos_lvt nfin=2
Nmpqb1 qb decnb vdd vdd pmos_lvt nfin=2
Nmpqb2 qb q vdd vdd pmos_lvt nfin=2
* Two-fin series pull-downs. The feedback input, which switches last, sits next to the output,
* so its source has already been pulled to vss by the input below it.
Nmnq2 q qb qmid vss nmos_lvt nfin=2
Nmnq1 qmid decpb vss vss nmos_lvt nfin=2
Nmnqb2 qb q qbmid vss nmos_lvt nfin=2
Nmnqb1 qbmid decnb vss vss nmos_lvt nfin=2
Cqmid qmid vss {cwire}
Cqbmid qbmid vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends sampler
