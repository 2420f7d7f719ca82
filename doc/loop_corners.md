# Whole transistor loop at every corner

`make loop-corners` runs the loop bench with `LOOP_FORM=whole`: the whole transistor loop at
29/4 in quarter mode with the tracking RTL through d_cosim, from the preset free-running codes,
started 150 degrees past A rising, for 78 reference cycles (36 to settle and a 40-cycle window).
It runs outside CI because a run takes over 30 minutes a corner. The results below are from one
`make loop-corners` run on this revision of the loop (gear shift held while the ring slips,
strobe from the replica's first stage), with three ngspice runs of it and up to five others
sharing the machine.

| Corner | Frequency error | Wander | Snapshot misses in the window | Fine code, start to end | Run time of the loop |
|---|---|---|---|---|---|
| tt_0p70v_25c | 142 ppm | 45.4 ps | 2 | 295 to 334 | 2,122 s |
| ss_0p665v_125c | not measured | not measured | | | the bench stopped reading its waveform file |
| ff_0p735v_m40c | not finished | | | | stopped after about 50 minutes, before its end, to free the machine |

At typical the ring slipped for the first 38 cycles with the code between 287 and 303, because
the injection pulls it about 0.5 % slow and the free-running code must first rise by about 38 LSB
before the ring can lock. It locked at cycle 39, the code then rose at 4 LSB a cycle to 343 and
settled at 334 by cycle 60, which is the code the model settling run of the loop bench reaches
(332). The 40-cycle window opened at cycle 36, inside the acquisition, so the figures measure
the acquisition and not the settled loop. A whole run needs about 110 cycles to settle and
measure, close to 50 minutes a corner on a loaded machine.

At the slow corner the run reached its end, but its waveform file had time points closer than
the eight digits that wrdata printed, and the bench stopped on a time column that did not
increase. The loop decks now print 12 digits.
