# Processor time of CI

The whole `bash .ci/run` must take at most 110 processor-minutes on the fastest machine
recorded in doc/simulation_time.md (section What CI must fit). The fastest machine recorded
there by its reference run is an 8-core AMD EPYC (reference run 13.2 s). Every figure below is
the user and system time of the whole script, from `/usr/bin/time -v bash .ci/run` in a clean
clone with an empty HOME, unless the line says otherwise.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | The sampler fault aimed at the fallback lock bench (row model_lock_preset) instead of the whole model bench at every corner; the wrong-port clock fault aimed at the constraint check of the synthesised logic instead of the whole flow | Under their faults the two benches took 3.8 and 0.3 minutes on the EPYC (clean clone of commit 7638d70), where the model and the flow had taken 16.1 and 16.0 minutes under them in the clean clone of commit 6d4c2a4 (machine not recorded) | yes |
| 2 | Settings of the long transistor runs, on copies of the loop bench's pilot deck and the mux chain at tt, on an 8-core Xeon at 2.0 GHz: an absolute current tolerance a hundred times larger | 5 % fewer Newton iterations; the runs sit at their 3 ps time-step ceiling and spend 87 % of their time evaluating devices, so the time step cannot grow without a new ceiling, which changes figures | no, it loosens the solution |
| 3 | Verilator in place of Icarus behind d_cosim, on the Xeon | A transistor run took 100.7 s against 96.1 s; a model settling run gave the same figures in 24 s against 30 s, but each run compiles its own model for about 15 s | no |
| 4 | Independent runs side by side inside a bench (the mux bench's three free runs, the spur bench's three transistor runs, the model bench's four free runs) | Shorter wall time; every figure printed the same at ss but for model_s_per_ref_cycle; processor time not lowered | yes, for the wall time |

Every XSPICE bridge in the decks already had delays of a few picoseconds, so no bridge added a
breakpoint at the 1 ns default, and nothing was changed there.

After all four, the clean clone of commit 7638d70 took 147.5 processor-minutes on the EPYC (21
minutes 40 seconds of wall time) and the clean clone of commit 2a06f3c 151.2 (22 minutes 47
seconds), against 110. The remaining cost is the transistor runs that judge rows of the
specification at every corner (mux about 30, loop 28 and model 19 minutes of bench time on the
EPYC); cutting it needs fewer simulated reference cycles or fewer devices, which changes what
the rows measure, so the limit stays on the pending list (ci-processor-time).
