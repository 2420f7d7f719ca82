* Injection switch
.subckt inj_switch a b g vss
* Eight fins give a per-cycle correction near 0.6 with a 34 ps pulse at 2.9 GHz. A 24-fin
* switch squashed the pair at its peak so hard in quarter mode that the ring ran 1.7 % slow.
Ninj a g b vss nmos_lvt nfin=8
.ends inj_switch
