* Injection switch
.subckt inj_switch a b g vss
* Sized for a per-cycle correction near 0.7 with a 35 ps pulse at 2.9 GHz.
Ninj a g b vss nmos_lvt nfin=24
.ends inj_switch
