Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and ran no
simulation. Each finding below gives the failing case, its severity, the fix that the plan
now carries, and the test or run that covers it. Where that test is not built yet, the
finding says so and its rows stand on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Injection switched on at an arbitrary ring phase captures A falling, or in quarter
       mode B rising or falling, while the logic assumes A rising. The decision inverts or
       reads a pair at its peak and the integrator runs away. Cold start would fail in about
       half the fallback starts and three quarters of the quarter starts.
     - critical
     - Every strobe samples all six pairs. The signs of pairs 1, 2, 4 and 5 name the crossing
       met, which selects the deciding pair and its polarity, and the predicted step of
       N mod 4 must hold on every cycle.
     - The tracking RTL testbench and the control logic's Icarus testbench (a behavioural
       ring written in SystemVerilog) start from each of the four capture points. The loop
       bench starts the transistor loop 150 degrees past the A rising crossing. The logic bench
       around the model starts injection at each of the four crossings (capture_0 to
       capture_3).
   * - 2
     - Fallback at 28/4 and quarter at 29/4 differ by 3.6 %, four times any lock range, and
       may lie in different bands, so one fine search cannot serve both.
     - critical
     - Each ratio gets its own band and fine search with the output stopped and injection
       off. The fallback codes are kept for the return.
     - The control logic's Icarus testbench runs 25/4, 29/4 and 39/4 with fallback and
       quarter codes in different bands, and a quarter failure with the return to N - 1, and
       so does the logic bench around the model (cold_25, cold_29, cold_39,
       quarter_failure).
   * - 3
     - A reference that returns after a loss, or a gap shorter than the loss threshold, lets
       pulses reach the ring before the sequencer can stop the output, and one pull of 40
       degrees leaves a runt pulse. Sampling the reference level with div_clk never sees a
       change at ratio 8.
     - critical
     - refmon clears inj_gate at once from the div_clk domain, and only the sequencer sets
       it again, after the mux acknowledges stop and a new fine search.
     - The control logic's Icarus testbench covers the loss, the return and a gap of five
       missing cycles, and the logic bench around the model runs a 40-cycle loss and a gap one
       cycle shorter than the loss threshold (reference_loss, short_gap). The mux bench runs a
       gap one edge short of the threshold, a loss of twelve edges and the return at a phase
       of its own at each corner on transistors, with the whole logic through d_cosim, and
       finds no pulse under 40 % of the period (mux_min_pulse).
   * - 4
     - A 5-bit bank with a capacitor ratio of 3 covers neither end of the range over corners,
       and its top step nearly fills the fine range, leaving 3 % overlap.
     - critical
     - A 6-bit bank spanning at least 4.5 at typical, a fine range of at least 12 %, and
       ring cell delay targets set per corner.
     - The bands bench at all three corners (band_low, band_high, band_overlap, and
       band_search with the logic's own search on the measured table).
   * - 5
     - A bang-bang integrator dithers one fine LSB. With an LSB of 0.05 % and a correction
       of 0.3 the settled edge moves about 3 ps in four cycles, over the 2 ps wander row.
     - major
     - A 10-bit fine DAC with an LSB of at most 0.015 %, a correction of at least 0.5, the
       frequency error taken over at least 40 reference cycles and the wander at the last
       edge before each pulse.
     - The loop bench rows lock_quarter, lock_quarter_wander and model_agreement, and the
       model bench row model_lock_fallback_wander.
   * - 6
     - The quarter lock range at 29/4 is below 1.7 % times the correction. A ring slipping
       by 0.2 to 0.4 % reads within one count on a 256-cycle window, so lock was reported
       while slipping.
     - major
     - Quarter correction of at least 0.5 measured with A and B fired together, a lock
       range of at least 0.4 %, final fine steps counted over 4096 cycles, and lock on
       1024-cycle windows with every snapshot agreeing.
     - lockdet is built, and the control logic's Icarus testbench and the logic bench around
       the model (slipping) have a ring slipping at 0.3 % that never reports lock. The loop
       bench measures the quarter correction and the lock range at every corner
       (beta_quarter, lock_range_quarter).
   * - 7
     - samp was read on the reference edge that launches the next strobe, racing the
       receiver, strobe and comparator, so the logic could take a stale decision.
     - major
     - samp is captured on the falling edge of ref, half a period after the strobe.
     - The tracking RTL captures samp on the falling edge, and runs so in the transistor loop.
       The flow's constraints give samp its input delays from the strobe path and the
       sampler's decision delay at the slow and fast corners (64 to 177 ps after ref), and the
       routed logic meets them (flow bench, flow_setup_slow and flow_hold_fast).
   * - 8
     - The loop bench could take 21 to 35 minutes a corner, over the bench time-out.
     - major
     - The first transistor run times one reference cycle of the whole loop at each corner,
       and every bench is budgeted from that cost. The two-run form stands ready.
     - The pilot timing in the simulation time notes, and CI's wall time.
   * - 9
     - A sampler fault aimed at holdover would not be caught, because that bench has no
       sampler and reversed tracking stays under the 2 % row.
     - major
     - The pair-0 sampler with swapped inputs is aimed at model_lock_preset, whose bench
       reads every sampler's polarity in place from its phase run.
     - The [[fault]] entry in signoff/ocafracmult.toml applies
       tests/faults/sampler_polarity.patch and reruns the fallback lock bench at every corner,
       where model_lock_preset must fail. On patched copies sampler 0 was read at the wrong
       polarity at every corner, and the model gave 15,909, 11,672 and 10,712 ppm at tt, ss
       and ff against 2.3, 2.8 and 1.0 ppm on the clean circuit. The fault was first aimed at
       model_lock_fallback on the model bench, where a patched copy at typical (the model bench
       before its characterisation was trimmed) gave 4,944 ppm and 253 ps.
   * - 10
     - A ratio of 41 or 42 brackets and locks above 4.0 GHz, and a write in the middle of a
       sequence changes the target under it.
     - minor
     - The ratio register accepts 24 to 40 only, and a new ratio restarts the sequence.
     - The control logic's Icarus testbench writes 23 and 41 and a ratio in the middle of a
       lock, and checks that each is refused or ignored.

Second review
-------------

A second reading of the plan against the specification found four more cases. Each was
checked with the shortest run that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - refmon samples a 200 MHz toggle with div_clk. With the ring near 1.6 GHz during a band
       search, div_clk is also 200 MHz, every sample is equal, a loss is flagged and start-up
       hangs. At ratio 8 in lock, div_clk can sit on the toggle's edges.
     - critical
     - refmon samples a 3-bit Gray counter clocked by ref and flags a loss only when the
       sampled value has not changed for 6 div_clk cycles.
     - refmon is built to this rule. The control logic's Icarus testbench runs a band search
       past 1.58 GHz with no false loss, and the logic bench around the model runs a cold start
       on the product's windows whose search meets a ring at 1.6 GHz (slow_ring).
   * - 12
     - Twelve inverters in one loop have a DC state with alternate nodes high and low, held by
       the main inverters against the latches. No bench started the ring from power-up, so a
       ring that never starts could meet every row.
     - major
     - A start-up bench powers the ring and bias from a 1 ns supply ramp, and holds a second
       ring in the latched state at power-up. Both must oscillate.
     - startup bench at every corner, rows ring_start_ramp and ring_start_latched. It passed
       at the typical corner on the schematic (both rings reach the full 0.75 V swing).
   * - 13
     - The strobe is not aligned with the injection null. The tracker then holds the ring
       edge where every pulse moves it, so the ring drifts back between pulses, giving a
       frequency error and a large reference spur.
     - major
     - The strobe is set by a replica of the switch driver with the switch's gate load, and its
       delay was moved from the pulse centre to the injection null measured at typical (about
       11 ps after the centre). A limit on the offset at every corner, and the offset in the
       model's spur run, come with the pulse bench's phase-response runs.
     - The case showed in the first transistor loop, which slipped every 11 to 12 reference
       cycles (see the design failures). The loop bench now runs with the moved strobe, and its
       decision_margin row holds the decision instant inside the lock region at every corner.
       The spur bench measures the strobe's offset from the injection null at every corner
       (2.6, 5.6 and -1.0 ps at tt, ss and ff, schematic) and runs the model at 29/4 with it,
       untrimmed, so the offset is judged through spur_quarter. No row limits the offset alone.
   * - 14
     - A 1 % supply step moves the free-running ring by up to 0.8 %, twice the required
       quarter lock range, and the sequencer has no defined exit for a lock lost after release.
     - major
     - On a lost lock the sequencer stops the output with acknowledge, searches band and fine
       again, relocks, and falls back if quarter mode fails. The supply step in quarter lock
       goes into the logic and mux benches.
     - The sequencer has the exit, and the control logic's Icarus testbench takes it on a
       2.5 % supply step and on its return. The logic bench around the model takes it on a 1 %
       step in quarter lock (supply_step). The mux bench takes the same step on transistors in
       quarter mode, where its run ends before the lock detector could report a lost lock, so
       it shows the output running through the step with no runt, and its stop through the
       sequencer is the mux transition of the lost-lock exit.

Review of the first loop
------------------------

After the first transistor loop, the specification and the updated plan were read once more
against the loop's measured figures (15 to 19 s of one thread a reference cycle, an edge move of
about 1.8 ps a fine LSB, a 49 mV sampler offset, a supply sensitivity of up to 1.59 %/%). Case 20
was found in the loop's own waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A mux bench that runs the fine search and a lock count on transistors before it releases
       the output needs over 9,000 reference cycles, about 38 hours at 15 s a cycle, for one
       return.
     - critical
     - The whole sequences run in the model. On transistors the mux bench runs about 20
       reference cycles around each stop, release, mode switch, loss, short gap, return and
       supply step, each from .ic with codes and output select set through the registers.
     - The mux bench (mux_min_pulse, mux_events_seen) runs one chain of 47 reference cycles a
       corner through a preset release, a supply step, a short gap, a stop, a release at the
       fallback codes, a loss and the return, at about 10 minutes of one thread a corner.
       ``make mux-long`` runs three chains of 104 cycles with 10 to 20 cycles after each
       event and three return phases.
   * - 16
     - The measured quarter correction is about 0.18, not 0.5. The lock range is then 0.31 %,
       a start 0.3 % off needs 44 to 52 cycles, a 1 % supply step unlocks quarter mode, and a
       larger switch brings back the pull of the pair at its peak, which the held code would
       carry into holdover.
     - major
     - The correction, the pull and the lock range are measured at every corner, the held code
       drops the pull recorded at lock, and track starts at a gain set from the 1/β lag.
     - The sequencer records the pull and steps it back on a loss. The tracking RTL testbench
       settles a start 0.3 % off within 60 cycles at β of 0.18 and 0.25. The loop bench measures
       β, the pull and the lock range at every corner: with the decision near the middle of the
       lock region β is 0.61 at typical, 0.64 at the fast corner and 0.36 to 0.49 at the slow
       corner (listed), the pull is -0.3 to -0.5 % and the lock range 0.58 to 0.73 %. The
       holdover bench measures the pull and the supply sensitivity on transistors at every
       corner and runs the whole logic in the model through a reference loss with a 1 % supply
       step, at both ends of the decision bracket. At ff it misses the row with 2.070 % at the
       early end (holdover, listed), because the ring's supply sensitivity of 1.50 %/% and the
       pull still in the tracked code add up in the 25 ns before the hold. The supply
       sensitivity, over its own row there, is what would restore the margin.
   * - 17
     - A sampler offset moves rising and falling decisions apart, so at quarter and
       half-integer ratios the edge follows drift inside a dead zone of up to ±5 ps.
     - major
     - An offset trim on the A and B samplers, or an offset small enough by design, and a slow
       drift with the measured offsets in the model's wander run.
     - The model bench's drift run at 29/4 with the offsets of six seeded samplers (0.81 ps of
       wander at typical in the model). A sampler with a static preamplifier in front of the
       StrongARM met the offset at block level (12.6, 14.6 and 12.2 mV at tt, ss and ff) with a
       kick of 0.2 ps on the ring, but the loop at ss then lost the correction after its 20 ps
       step, so the two-fin sampler stays and the offset row stays on the pending list. No
       offset trim is built.
   * - 18
     - A reference clock constrained on the wrong port leaves every register unconstrained, so
       the flow's slack rows all pass.
     - major
     - The flow script prints the unconstrained endpoints as a row that must be zero.
     - The flow bench counts check_setup's findings at both corners (flow_unconstrained, 0 on
       the routed logic), and the planted fault ref_clock_port.patch, which constrains the
       reference clock on reg_sel, fails that row while every slack row still passes.
   * - 19
     - A 30 ps phase step leaves the decoding pairs within 1.3 ps of their own crossings, so the
       snapshot is random and model and transistors can take different branches.
     - minor
     - A 20 ps step, and a snapshot outside the table moves nothing and counts as a miss.
     - The tracking RTL testbench's invalid-snapshot case, and the loop bench's 20 ps step on
       the transistor run started in lock and on the model (model_agreement).
   * - 20
     - The sampler decides 10 to 15 ps after its strobe edge, and the strobe edge sat at the
       injection null, so track held the crossing about 25 ps after the pulse centre, past the
       late edge of the lock region. The typical loop walked and ran away at the end of its run
       (148 ppm, 9.0 ps) and the slow loop slipped (1,394 ppm).
     - critical
     - The sampler's decision instant is measured in place at every corner and placed near the
       middle of the lock region, with a row on its distance from the nearer edge.
     - The strobe now comes from the replica's first stage. The loop bench measures the lock
       region and the decision instant in place at every corner, with a row on the margin: at
       typical the decision falls 3.8 ps before the pulse centre, 20.3 ps from the nearer edge
       of a region from -24.2 to +20.8 ps. The detailed injection bench runs outside CI.

Review of the margins work
--------------------------

This review came after the logic, the model and the corners had landed, while the margins work
was under way. The landed netlists were read with short DC and transient runs of single blocks,
and the code behind the judged figures was read and changed on a copy. Cases 31 to 33 come from
a further reading of the changed plan. The figures in the failing cases come from those runs on
copies, from a clean clone's ``bash .ci/run`` of commit 8530dea, or from hand calculation where
the case says so.

Cases 24 to 29 ask that every judged figure stand on a run of its own bench, and that the tests
catch a slip of a factor of two or of a sign in the code behind it. Where you change a bench
named below, rerun its rows at every corner before you rely on the figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The 10-bit binary fine DAC of one-fin units steps backwards under the specified mismatch.
       In DC with vring at 0.40 V and 30 seeds at tt, the DNL at code 512 is 19.3 LSB at one
       sigma and -59 LSB at the worst seed, and the steps at codes 512, 256 and 32 go backwards
       in 19, 23 and 21 of the 30 seeds. At ss the carries into code 32 step back by 4 LSB with
       no mismatch at all. The bang-bang tracker dithers across such a step, and the edge then
       wanders by about 11 ps at a one-sigma carry, or the ring slips.
     - critical
     - Two unary segments of equal cells, monotonic by construction. The search sets a coarse
       count, and track drives a thermometer-coded tracking segment.
     - Not built yet. The dac bench at every corner (smallest and largest tracking step,
       tracking range and re-centre jump) comes with the monotonic tracking DAC, and both are
       on the pending list (monotonic-dac). The product still has the binary DAC.
   * - 22
     - The sampler's NOR latch hung on the StrongARM outputs decn and decp. Both outputs rise
       together for about 30 ps, and the held-high qb, falling through its pull-down, loads only
       decp, so at ss every +1 mV input after a low decision read low. In lock the deciding
       sampler sees a few millivolts, so the detector had memory at its operating point.
     - major
     - Each StrongARM output drives a small inverter (two p fins, one n fin), and a NAND
       set-reset latch behind the inverters holds q, so the held state loads neither output. The
       input pair, tail and strobe inverter are unchanged. A copy with this latch resolved
       ±1 mV at ss in 87 to 125 ps.
     - Built in spice/sampler.sp. sampler_resolves is met at every corner (sampler bench, which
       alternates the input's sign from strobe to strobe) and at all four crossings
       (doc/crossings.md). With the new latch, sampler_kick gives 0.558, 0.389 and 0.357 ps at
       tt, ss and ff, and the loop bench's decision_margin gave 21.8, 21.5 and 15.5 ps at the
       bracket's middle (kick and loop benches on the schematic, 1x runs in doc/wire_load.md),
       and 15.4, 15.7 and 16.4 ps at the worse end of the bracket in this revision's loop runs.
   * - 23
     - The ring's feed follows the supply. The start-up pull-ups, gated by vss, leak 1.85 µA out
       of vbp at ff, Nn2 has 83 mV of drain at ss, and the one-device DAC base carries 90 % of
       the ring current with a gds/ID near 1 per volt, so the DAC current moves 1.10 to 2.27 % per
       % of vdd. The bias that fixed the first two causes (0.39 to 0.53 %/%) was dropped for a
       model agreement of 25 to 29 %, which came from the model's weak correction and from a 20
       to 33 % cut in ring current that moved 29/4 to another band.
     - major
     - A start-up released once the bias is up, every current-setting device with headroom at ss,
       the DAC base held off its drain voltage, each corner's ring current kept, and the model's
       series matched to its rate form (case 26).
     - Not built yet. The supply-insensitive feed is the repair, and supply_sensitivity (bands
       bench, every corner and crossing) stays on the pending list after three recorded attempts
       (doc/attempts/supply_sensitivity.md). The third attempt removed all three causes with the
       ring current within 8 % and met the row on the bands bench (0.201, 0.382 and 0.205 %/% at
       tt, ss and ff, schematic, commit 3038bc6), but the loop bench at ss then missed
       model_agreement (34.7 %), so the product keeps its bias. The holdover row depends on the
       same feed, and judged at the worse end of the decision bracket it misses at ff (2.184 %,
       holdover bench, model, this revision).
   * - 24
     - Several judged figures had no test. On a copy, halving quarter_fit's β factor, flipping
       the sign of the pull, doubling the lock range, taking max for min in the decision margin
       or halving the step mismatch each left all 197 tests passing.
     - major
     - The step mismatch becomes a function of its own. Tests feed responses of known slope,
       pull and height, unequal margins in both orders, and bad inputs that must raise.
     - Built in this revision. tests/test_loop_step.py runs quarter_fit on a sine response of
       known slope, pull and height at both bracket ends, the decision margin with the nearer
       edge on either side, the worse end, the step mismatch (now loop.step_mismatch) against
       known responses, and NaN, short and unequal inputs that must raise. On a copy, each of
       the five slips above now fails one of these tests.
   * - 25
     - β, the pull and the decision margin were read at the middle of a 6 to 12 ps decision
       bracket, across which β at ss runs from 0.506 to 0.385 and the pull from -0.373 to
       -0.242 %. The coarse pulses were spaced by a mean pull typed in from earlier runs. A rule
       that narrows the bracket until the figures agree within a tenth of their margin cannot end
       where the margin is zero (β at ss), and pulses land only within about 3 ps of their
       targets.
     - major
     - A coarse run and an aimed run, a bracket no narrower than the landing accuracy, both ends
       printed, and each row judged at its worse end. The coarse spacing comes from the bench's
       own first pulses.
     - Built in this revision. The loop bench prints β, the pull and the decision margin at both
       ends of the bracket and judges beta_quarter, injection_pull and decision_margin at the
       worse end, at every corner. The holdover bench runs its model at both ends and keeps the
       worse. The coarse pulses are not spaced from a measured pull: they are placed 0.4 of a
       crossing spacing apart, which leaves no gap wider than a third of the spacing for any
       mean pull from -0.2 to 0 of it, and the aimed run is scheduled from the coarse run's own
       pulses. Judged this way, beta_quarter at tt (0.469 at the late end) and holdover at ff
       (2.184 % at the early end, 2.007 % at the late end) are found out and stand on the
       pending list with both figures (loop and holdover benches, schematic and model,
       ``signoff sim`` of this revision).
   * - 26
     - model_agreement did not compare like with like. At tt the transistor base pattern had not
       settled, and its response at cycles 0, 4 and 8 sat 3 ps low and set the 18.33 %. At ss
       and ff the model took the plain fitted series, which corrects by 0.38, 0.31 and 0.43 a
       cycle against the transistors' 0.57, 0.49 and 0.65. A settled test of 0.5 ps alone is
       tighter than the tracking dither (0.48 to 0.77 ps).
     - major
     - Every model run takes the series matched to the rate form, and the base must settle
       within 0.5 ps plus T_ref·step/β before the step.
     - Built in this revision. The loop bench's model_agreement at every corner: the model's
       series is first fitted so that its rate form reproduces the measured shifts, then matched
       at the decision instant, at each end of the bracket, and the transistor run settles for
       15 cycles and fails unless its last two patterns agree within the settled limit. In this
       revision's loop runs the agreement was 15.3 % (cycle 1), 7.4 % (cycle 2) and 14.5 %
       (cycle 0) at tt, ss and ff at the worse end, with the base settled to 0.46, 0.55 and
       0.50 ps (schematic and model).
   * - 27
     - The logic bench ran against model/table_tt.json, fitted before the selector's drivers were
       resized (a decision instant of 5.66 ps against 9.26 ps in the same CI run, β of 0.474
       against 0.393), with band ends typed in from an older commit.
     - major
     - The logic bench measures its own table on transistors at typical in the same run.
     - Built in this revision. The logic bench is a command bench with every block in its cell
       list, run at typical, and measures its table in its own run: the model bench's
       characterisation, band 0 at fine 1023 and band 63 at fine 0, and the supply gain from
       ±1 % runs. model/table_tt.json and its generator are gone. In this revision's run the
       table gave a decision instant of 6.49 ps, β 0.464 and a pull of -0.018 %, band ends of
       6.4424 and 0.9804 GHz and a supply gain of 0.641, and all 15 cases passed (logic_bench,
       logic_cases, model fitted to the schematic).
   * - 28
     - band_search ignored each search's failed flag and scored a search that ran at another
       ratio against that ratio's target. A table with 31/4 marked failed gave a margin of 0.0,
       which passed.
     - moderate
     - Every target from 2.4 to 4.0 GHz in 100 MHz steps (24/4 to 40/4) must have its own search
       at its own ratio. A failed search, a search at another ratio, or a target with no search
       fails the bench with no figure, and every margin is taken against its ratio's own target.
     - Built in this revision. The bands bench (band_search) at every corner still prints the
       table of margins and then fails on any such search. tests/test_bands.py covers each way
       to fail (test_check_searches_failed, test_check_searches_other_ratio,
       test_check_searches_missing_target), the testbench's own report lines
       (test_failed_search_from_testbench), and a table with no band at 3.1 GHz, on which the
       logic's search itself fails (test_logic_search_gap).
   * - 29
     - The model bench's cold start to 8 was a preset start through the registers, because at
       window shift 3 the logic's fine search lands about 1 % off.
     - moderate
     - The cold starts run the sequencer's own search from reset, on windows that land inside
       the lock range.
     - Built in this revision. The model bench's model_lock_fallback at every corner, with cold
       starts from reset that run the sequencer's own band and fine search at window shift 2,
       and the project row model_search_lands, which requires the searched codes to lie inside
       the model's fallback lock range. In this revision's model runs both cold starts locked at
       every corner (0.90, 0.37 and 0.68 ppm at tt, ss and ff, model), with search margins of
       0.080, 0.119 and 0.182 %.
   * - 30
     - The injection is weakest at ss (β of 0.489 at the 1x wire load and 0.40 at 2x), and the
       pulse width grows by 10 to 14 ps at 2x, so the slow corner's model locks fail at 2x. The
       lvt switch gives 0.64 mS at ss, where an slvt switch of the same size gives 0.81 mS.
     - medium
     - An slvt switch sized on the loop bench, and a pulse width set by an explicit timing
       capacitor several times the node's load.
     - Not built yet. This waits until the whole specification is built, and beta_quarter stays
       on the pending list after its recorded attempts (doc/attempts/beta_quarter_slow.md). The
       wire-load report (doc/wire_load.md) shows the slow corner's misses at 2x.
   * - 31
     - With a binary coarse segment, a re-centre across its major carry moves the ring by one
       step plus 0.25 % of f at one sigma (0.74 % at 3 sigma), against a quarter lock range of
       0.54 % at ss. The ring slips, and where it holds, the tracking code can ping-pong across
       the carry. A re-centre fired by a supply step's transient adds to the step.
     - critical
     - A unary coarse segment, a re-centre jump at the worst seed of at most a third of the
       corner's lock range, and a re-centre only while track runs at its tracking gain.
     - Not built yet. The dac bench row on the re-centre jump, the model's drift run across a
       re-centre and the logic bench's re-centre cases come with the monotonic tracking DAC
       (monotonic-dac on the pending list).
   * - 32
     - ±1 % in steps of 0.015 % needs at least 134 unary cells, and 250 to 320 with one-fin
       cells near weak inversion. At four devices a cell the loop's 700 devices double, the loop
       bench passes 30 minutes a corner, and CI nears 370 core-minutes.
     - critical
     - A tracking span of ±0.6 % and several coarse cells, gate-switched cells, at most about
       200 more devices in the whole loop, and the pilot run again before the benches are sized.
       Runs that do not fit move to make targets.
     - Not built yet. The device count, the pilot run and the CI time (doc/simulation_time.md)
       are checked when the monotonic tracking DAC is built (monotonic-dac on the pending list).
   * - 33
     - With the repaired bias, a 1 % supply step holds quarter lock at tt and ff (0.39 % against a
       lock range of 0.70 to 0.81 %) and sits on the edge at ss (0.53 % against 0.54 %), so
       logic and mux cases that expect the lost-lock exit fail or decide by dither.
     - major
     - A supply-step case passes either with the lock held and no miss, or with the lost-lock
       exit, an acknowledged stop and a relock with no runt. The model forces each outcome once.
     - Built in the logic bench, with the routing of one pair a pulse: supply_step passes with
       either outcome (at tt the lock held through the step), and supply_step_loss forces the
       lost-lock exit with a supply gain of 2.5 %/%, beyond the lock range. The mux bench's
       step still shows only the held output, because its run is shorter than a lock window.

Review after the flow, power, jitter and mux bench
--------------------------------------------------

This review came after the flow, power, jitter and mux benches had landed. A clean clone of
commit d25f7b9 ran ``bash .ci/run`` with an empty HOME on an idle 8-core Xeon at 2.0 GHz, its
transistor waveforms were read, loops at ratios that no bench names were run on copies, and the
changed plan was read once more (cases 38 to 42). The figures in the failing cases come from
those runs, or from hand calculation where the case says so. The runs named under "Covered by"
are recorded in doc/simulation_time.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - On the 8-core Xeon at 2.0 GHz the spec checks took 3,424 s, each mux chain 26 to 30
       minutes, and the flow bench on one thread ran past its default 30-minute time-out, so
       every flow row, power_logic and the power goal ended in errors and the wrong-port clock
       fault could catch nothing. The run ended SIGNOFF FAIL after 92 minutes and 417
       processor-minutes.
     - critical
     - Every bench has a time-out of its own of at least three times its slowest recorded
       time and at most 90 minutes after signoff's patience; the flow runs on two threads; the
       sampler fault is aimed at a short bench with a model row; bench times are recorded
       against one reference run on the same machine.
     - Built in this revision. Every bench in the sign-off configuration has ``minutes``; the
       sampler fault is caught by model_lock_preset of the fallback lock bench, and the
       wrong-port clock fault by synth_unconstrained of the constraint check. Clean clone of
       commit 785c2aa on the 8-core Xeon at 2.0 GHz: SIGNOFF OPEN in 56 minutes 22 seconds and
       358.8 processor-minutes, every row at its earlier figure and all four faults caught.
       Clean clone of commit 7638d70 on an 8-core AMD EPYC: SIGNOFF OPEN in 21 minutes 40
       seconds and 147.5 processor-minutes, with the same rows and faults. Both runs, with every
       bench as a multiple of the reference run, are in doc/simulation_time.md.
   * - 35
     - The loop bench compares the lock run's counts with a typed 29, so a loop at another ratio
       passes with a count 4 to 10 off unless the bench is changed.
     - minor
     - Compare the count with the ratio.
     - Built. The loop bench compares each whole-pattern count with N of the ratio
       (count_error), and a test feeds counts one off at 25/4 and 39/4 and counts of 29 at
       39/4 (tests/test_loop_step.py).
   * - 36
     - The transistor run started in lock at tt starts about 5 LSB above its own settled code, so
       it decides early on every cycle from cycle 6 and is still moving after the step, and the
       model agreement compares a slewing base.
     - minor
     - Start the run at the code that the model settling run at the same end of the bracket
       reaches, and print its last decisions.
     - Built. The transistor run starts at the code where the early end's model run settled,
       with A rising at the early end's decision instant, and prints the decisions and the pair
       reached over the two patterns before the step. The model's samplers now strobe where its
       ring flips at the measured decision instant, because by the strobe it has taken part of
       the pulse's shift, and with the strobe at the instant itself the model carried about
       half the transistors' pull. In the loop bench at tt on this revision (signoff sim, before
       the final clean clone) the run started at code 309 and decided early on all eight of
       those pulses, and the model agreement was 3.1 % at the early end and 4.6 % at the late
       end, at cycle 2.
   * - 37
     - In quarter mode the pair at its peak is shorted at every pulse, so the tracked code holds
       the free ring fast by a static pull of about 0.5 %, and each pulse takes it back. On the
       transistor run started in lock the 400 MHz sideband on clk_out is -28.4 dBc at tt, -37.6
       at ss and -29.2 at ff against the specification's -30 dBc. The spur bench samples the
       model once a reference cycle and cannot see that offset.
     - critical
     - Once the prediction holds, route each pulse to the one pair that the predicted crossing
       names; measure the spur at every output edge up to half the output frequency, in the
       model and on the transistor lock run; hold the pull to 0.2 %.
     - Built. The tracking RTL routes each pulse once three snapshots follow the prediction,
       with both pairs during capture and after a broken prediction, and CONTROL bit 4 keeps
       both. The enables change on the falling edge of ref (pulse_route bench, track_tb,
       ctrl_tb and the logic bench's routing cases). The spur bench measures the model's phase
       at every output edge up to half the output frequency, and the loop bench prints the
       same measure of clk_out on the transistor run started in lock (row
       spur_quarter_schematic). injection_pull is held to 0.2 %. In the loop bench on this
       revision (signoff sim at each corner, before the final clean clone) the transistor run's
       largest sideband was -42.2 dBc at tt and -42.9 dBc at ss, at 400 MHz, and the pull of A
       alone -0.146 % and -0.075 % at the worse end; the spur bench gave -40.8 dBc at tt. The
       datasheet gives every corner from the clean clone.
   * - 38
     - The tracking segment must carry the pull from the search code into lock during
       acquisition, when no re-centre is allowed; a pull above its span pins the code at an end.
     - major
     - The tracking segment spans ±0.6 % around the locked code, the pull included.
     - Not built yet. It comes with the monotonic tracking DAC (monotonic-dac and dac-bench on
       the pending list).
   * - 39
     - The sequencer cannot tell a short reference gap from a supply step, and a gap of one edge
       is missed about half the time at 39/4; today a short gap takes the lost-lock exit and
       stops the clock for about 13,500 reference cycles.
     - major
     - refmon reports a gap, sampled on both edges of div_clk; the sequencer relocks at the held
       codes with the output running after a flagged gap, and takes the lost-lock exit only
       after the relock timeout or after a loss with no gap.
     - Not built yet (short-gap-lock on the pending list).
   * - 40
     - A relock after a gap cannot be shown on transistors, because lockdet's shortest window is
       256 cycles, over an hour a corner at 15 to 19 s a cycle.
     - major
     - On transistors the mux bench judges the 20 cycles around the return; the relock is
       judged in the logic bench and the model.
     - Not built yet (short-gap-lock on the pending list).
   * - 41
     - The 180 core-minute budget assumed a 2-core machine as fast as the one measured; a 2-core
       machine 1.5 times slower needs 135 minutes, and a bench time-out of 144 minutes cannot
       fire inside CI's 120.
     - major
     - Size CI on the slowest machine met: at most 60 minutes of wall time on the 8-core Xeon at
       2.0 GHz and at most 110 processor-minutes on the fastest recorded machine; a 2-core
       machine of the slower kind is not served, and the README says so; time-outs of at most 90
       minutes.
     - Built in this revision, but for the processor time. The time-outs are 5 to 30 minutes
       before the patience of 3, at most 90 after it, and the README says that a 2-core machine
       of the slower kind is not served. The wall time is met on the Xeon (56 minutes 22
       seconds, clean clone of commit 785c2aa). The processor time is not: 147.5 processor-minutes on the EPYC, the fastest
       machine recorded by its reference run, against 110, so
       ci-processor-time stands on the pending list with the measured figures and the settings
       that were tried (doc/simulation_time.md).
   * - 42
     - A gate-timed pulse would spread 1.92 from ss to ff; the measured spread is 1.30 (38.9 ps
       at ss, 29.9 ps at ff, trim 10), because the resistor sets most of the delay. The slow
       corner's strength must come from the switch, not from a wider pulse.
     - minor
     - Cut the pulse's wire-load sensitivity; the switch carries the slow corner's strength.
     - Not built yet. It comes with the stronger injection at the slow corner (beta_quarter and
       wire-load-margins on the pending list).
   * - 43
     - The decision instant sits a fixed time after the pulse while the quarter lock region
       shrinks with the period: at 39/4 at tt the decision margin is 1.6 ps against 8 at 29/4,
       and the transistor lock run's 400 MHz sideband is -27.2 dBc.
     - major
     - Phase-response rows at 39/4 at every corner; a strobe delay that keeps the margin at both
       ends of the range; a decision bracket of about 4 ps.
     - Not built yet. It comes with the stronger injection and the routing of one pair a pulse.

Review after the quarter routing
--------------------------------

This review came after the quarter routing of one pair a pulse had landed. A clean clone of
commit 5148c3d ran ``bash .ci/run`` with an empty HOME on an idle 8-core AMD EPYC, the
sidebands of its transistor lock runs were computed again from clk_out, loops at points that
no bench names were run on copies, and the changed code and logic were read (cases 44 and 45).
The cases below are those of the feed and of the repairs that came with it. Cases 46, 48, 49,
51, 53 and 55 of the same review belong to the monotonic DAC, the injection strength and the
short gap, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - A cold start to a quarter ratio locks its fallback ratio first. On the edge where the
       sequencer set the quarter ratio, injection and tracking stayed on, and the tracker routed
       the next pulse by a prediction made at the fallback ratio, to pair B alone, into a ring
       locked at the half-integer ratio. The output was stopped, so no runt followed.
     - minor
     - The sequencer clears injection, tracking and the lock detector on the edge that changes
       the ratio.
     - Built. The control testbench counts every pulse from the fallback lock to the end of the
       stop that follows, after every case, and checks that the 29/4 cold start passes the
       handover once. With the old sequencer the same testbench gave 14 failed checks, one
       pulse on B alone (on both pairs with CONTROL bit 4) at every quarter cold start.
   * - 45
     - The loop bench judged spur_quarter_schematic, whose row says one pair a pulse, without
       checking the routing of the transistor run it measured.
     - minor
     - With the product's routing the bench fails unless every settled pulse before the step
       went to one pair, alternating, and to the pair that its predicted crossing names.
     - Built in the loop bench (check_routing), with tests of a passing record, both pairs on one
       pulse, no pair, the same pair twice, pairs opposite to their crossings and records too
       short (tests/test_loop_routing.py). The loop bench at tt passed it (B A B A B A B A for
       crossings 1 2 3 0 1 2 3 0).
   * - 47
     - The jitter estimate is 2.57 ps in fallback and 2.63 ps in quarter mode, and 2.50 ps of it
       is the bias noise that the DAC mirrors from vbp, white to well above the injection's
       30 MHz corner. Attempt 3 of the feed, unfiltered, would take the fallback row past 3 ps.
     - major
     - vbp held by a capacitor to vdd, with its corner well below 1 MHz, and the bias and DAC
       term of the estimate at most 0.5 ps at typical.
     - Built. Every gate of the DAC sits on vbpf, which holds vbp through 1 MΩ and 2 pF to vdd
       (80 kHz at typical). The rows jitter_feed_fallback and jitter_feed_quarter give 0.281 and
       0.279 ps against 0.5 ps (model bench at tt of the clean clone of commit df8618b), of
       which the bias devices
       give 0.03 ps. Capacitors of 20, 200 and 500 fF with the same corner, and 2 pF with 300 Ω
       in series, were run in the loop bench at tt on copies (doc/failures.md, Gate filter
       size).
   * - 50
     - A filter to vdd leaves the mirrors without gate drive until it charges, so a band search
       that starts then takes the fastest bands and ends in cal_failed.
     - critical
     - The filter's resistor is shorted until the bias is up, or the sequencer waits ten time
       constants at ss before its first search, and the start-up bench prints vbp's settling.
     - Built as the wait. The control logic holds start and preset for 16,384 reference cycles
       (41 µs) after reset, and STATUS bit 6 reads feed_ready. The control testbenches check the
       wait, the request that is passed on and a restart by a reset inside it. The feed bench
       runs the bias and the DAC from a 1 ns supply ramp for 45 µs and judges the time at which
       the ring current last leaves 0.05 % of its final value against the wait (row
       feed_settle): 17.0, 23.6 and 10.9 µs at tt, ss and ff. The start-up bench still prints
       vbp_settle_ns, the bias alone. A settling switch across the filter was tried on a
       stand-alone deck and was too slow at ss (Supply sensitivity of the ring, section Attempt
       4). The transistor benches start with the filter held at vbp for 3 ns by an ideal copy,
       which is the state after the wait.
   * - 52
     - With vbp filtered, the static part of a supply step arrives at the filter's pace, while
       the model applies the whole step at once through a static gain.
     - major
     - The room is judged against the ring's change about 100 ns after the step plus the
       tracking lag, and the model's supply input takes the measured step response.
     - Built with a resistor for the ring. The feed bench steps the supply of the bias and the
       DAC up 1 % once the filter has charged, with a resistor near the ring's own vring over
       its current in place of the ring, and prints the share of the static change in ring
       current that has arrived 10 ns and 100 ns after the step (0.60 and 0.62 at tt, 0.44 and
       0.46 at ss, 0.27 and 0.32 at ff, `signoff sim` of the feed bench at each corner). The
       resistor's current moves 0.644, 1.05 and 1.64 % for the ring's 0.652, 0.955 and 1.504
       %/%, so the shares stand for the ring's, and the ring then moves about 0.40, 0.44 and
       0.48 % 100 ns after a 1 % step against 0.65, 0.95 and 1.50 % static (share times the
       bands bench's figure). The logic bench runs the same step at its corner and gives the
       model's supply input that share at once and the rest through the filter's pole (0.611
       and 2.05 µs at tt, logic bench outside CI on this revision). The ring itself is not run
       through the step on transistors, because a run of the filter's microseconds is too
       long.
   * - 54
     - Rejected. After a quarter failure the recorded pull could have been taken against the
       quarter ratio's search code, about -3.6 %, and a reference loss would then step the held
       code by that much.
     - rejected
     - The sequencer already restores the fallback search code with the fallback codes.
     - The logic bench's quarter_failure case now removes the reference in the fallback lock
       that follows the quarter failure and checks that the held code steps back by exactly the
       fallback ratio's own pull, that the quarter search code would have held another code,
       and that the holdover stays within 0.15 % of 28/4.

Review after the gate filter
----------------------------

This review came after the DAC's gate filter and the unary DAC cell had landed. A clean clone of
commit 0e4ac4f ran ``bash .ci/run`` with an empty HOME on an idle 8-core AMD EPYC, its feed
bench and the changed code were read, and loops at points that no bench names were run on
copies. The cases below are those of the supply-insensitive bias and the repairs that came with
it. Cases 60, 61, 62, 64 and 65 of the same review belong to the injection strength, the ratio
steps and the sixth mode, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The datasheet's generated results table and the README's table of binding rows came
       from a clean clone made before the gate filter, so the datasheet printed a fallback
       jitter of 2.566 ps where the product's run gave 0.501 ps.
     - minor
     - Both tables are generated from the closing clean clone's run folder, which they name.
     - Built. tools/datasheet.py writes both tables in one call between their markers, and its
       tests check the README table's cells, the empty cells of a row judged at one corner, and
       that missing markers or a missing values table fail with neither file written
       (tests/test_datasheet.py). Both tables name the clean clone they come from.
   * - 57
     - The dac bench judged the re-centre jump against quarter lock ranges typed in from an old
       loop run, while benches share no results and the ranges had moved.
     - minor
     - The jump is judged in % of f against a fixed 0.046 %, a twelfth of the smallest quarter
       lock range measured (0.55 % at ss).
     - Built. The row dac_recentre_jump judges dac.dac_recentre_jump_pct at most 0.046 %, and
       the typed table is gone. Its tests give known answers with the worst taken in both orders
       and reject bad tables (tests/test_dac_bench.py).
   * - 58
     - The 13 LSB start offset was typed in rtl/seq.sv and again in the logic bench, so a change
       to one would leave the bench checking the other.
     - minor
     - One definition, read by the bench.
     - Built. The logic bench reads the offset from the sequencer's localparam in rtl/seq.sv
       and refuses a missing, commented, repeated or garbled definition, with tests of each
       (tests/test_logic_bench.py).
   * - 59
     - The logic bench missed checks at ss and ff in single runs outside CI. At ss cold_39 locked
       and failed only its check that the fallback and quarter codes lie in different bands. At
       ff short_gap's preset at 8 was not locked before its gap, and the bench then started none
       of the cases after it.
     - major
     - cold_39 checks that each ratio was searched on its own in a band that covers it, the late
       lock at ff is found and mended, and every case runs after another fails.
     - Built. The cold quarter starts check that each ratio's search ran with the gate low and
       the output stopped, visited at least six bands and both fine ends, and ended in a band
       whose fine range covers that ratio's target in the bench's measured table. Every case
       runs after another fails, each miss still counted. The late lock at ff came from the
       short_gap case's fixed start phase, which on that corner's table put the first pulse
       past B's falling crossing, so the capture moved the crossing after the first lock window
       had opened. The case now aims its first pulse just after A's rising crossing (Design
       failures, section Preset at 8 that locked after the short gap at ff). The logic bench
       passed at tt, ss and ff with 0 failed checks and 19 cases (`signoff sim` at each corner
       on commit ce8d462).
   * - 63
     - The DAC's gates sit on lines held only through 1 MΩ, so a code edge that swings a
       source's drain couples through its gate-drain capacitance into every cell on the same
       gate and decays with the filter. No bench saw it, since the dac bench was DC alone.
     - minor
     - The dac bench runs a tracking step and a re-centre of the unary DAC as transients with its
       filters in place and prints the change one reference cycle and 100 ns after the edge
       against the static step.
     - Built, and the case is confirmed for the unary cell, whose cells all hang from one
       filtered gate (vblf). The dac bench's edges (`signoff sim` of the dac bench at tt and ss
       on commit b498110) give a tracking step 2.13 and 1.72 times its static step one
       reference cycle after the edge at tt and ss, still 2.10 and 1.68 times at 100 ns, with
       the right sign, because vblf falls by 64 µV as the cell's drain swings. A re-centre,
       whose static change is +0.06 and -0.42 of a step, moves the current by -2.8 steps at
       both corners within one reference cycle and by -2.7 and -4.6 steps at 100 ns, because
       the 31 tracking sources that turn off lift vblf by 153 and 305 µV. That is 0.036 and
       0.047 % of f against the row's 0.046 %, so at ss the transient jump is over the limit
       that the static jump meets. The unary DAC is not in the product yet, and this finding
       stands on the pending list with the monotonic DAC. At ff the edges' operating point did
       not converge on the supply-insensitive bias, and the bench prints that.

Finding after the supply-insensitive bias
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 66
     - A reference returning after stopping low fires one pulse into the injected pair before
       the output stops, since pulse_gen retimes its gate only on a falling reference edge.
     - minor
     - Stated in the datasheet.
     - Not judged; mux_min_pulse still holds.
