Design review
=============

The plan was reviewed before design work began. Each finding below was shown with a failing case, and
the plan was changed before any circuit was drawn. The last column names the test or run that covers the
finding in this project. Results of the recorded runs follow the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain 4:1 output mux behind four inverters whose inputs are all tied to the ring node loads
       each node with four inverter gates. At ss_hot the element delay becomes 140 ps to 170 ps and the
       ring runs at 320 MHz to 400 MHz, below 500 MHz.
     - serious
     - Steer the stage input to the selected inverter alone through one-hot transmission gates, hold
       idle inputs low. Budget 95 ps per stage and 120 ps per NAND at ss_hot.
     - Superseded by F1: the steered stage missed its budget by a factor of 2.6 (run below). Rows
       ring_frequency_zero and ring_frequency_tuned.
   * - R2
     - Without the synchronizer's second flop and the cycle that START spends low, the overhead came to
       32.5 ns to 33 ns against 30 ns.
     - serious
     - The sampler stopped the race on the second equal value and checked a third. This rule was
       replaced after the first cut (F2): START falls on the edge where three consecutive reads agree,
       and the second synchronizer flop takes the falling edge of CLK, so capture to START stays 20 ns.
     - Row overhead at every corner, with the CLK phase at collapse printed by the sample bench.
       Sampler and stop-rule tests in Icarus.
   * - R3
     - A TSPC budgeted by toggle rate alone stops counting about 53 cycles before collapse at ff_cold,
       because one tap phase shrinks to the collapse gap g_c.
     - serious
     - Tap buffer and TSPC are budgeted by the shortest phase they count, g_c with 30% margin.
     - ``make pulse`` at ss_hot and ff_cold (run below), rows count_exact_typical, count_exact and
       counter_retention.
   * - R4
     - NANDs of ring size give about 4.8 ps sigma of skew, near 11 ps worst over 30 samples.
     - serious
     - NAND pull-down devices of about 0.8 um² gate area, one START buffer with mirrored branches.
       On the drawn core the START devices of the NANDs carried most of the skew, so they are now
       1.25 um² each and the START buffer fills the diffusion bands, for a fast START edge.
     - Row injection_skew, 30 mismatch samples at every corner, and injection_skew_core on the core
       alone, which the planted circuit fault (NAND B drawn weak) must fail.
   * - R5
     - Thermal jitter was overstated by a factor of three, and so was the min-entropy.
     - serious
     - The estimate is now 1.2 to 2.2 bits per 3-bit sample, and the NIST stretch row is expected to
       be missed at the default window.
     - Model bench (min_entropy_bits, from the .noise estimate), stretch row nist_tests. The model gives
       0.41 bits to 0.72 bits a sample at ss_cold, below the estimate, and the NIST stretch row is missed.
   * - R6
     - Configurations chosen on the core deck's mismatch draws were judged on the whole-circuit deck's,
       which are different draws.
     - serious
     - Every run of the sample bench uses the one whole-circuit netlist and changes only the
       configuration and the stop time. The bench fails when the element delays of a final run differ
       from those it predicted from by more than 0.5 ps.
     - Rows count_cases_shortest and count_cases_longest. The delay check itself was wrong and was
       replaced by a comparison of the deck texts (F3).
   * - R7
     - After a reset in mid-race the counter keeps its value, and the first race reports a false timeout.
     - minor
     - START and CNT_RST_N are held low during RST_N, and every race opens with a cleared counter.
     - Reset test in Icarus (row logic_reset) and the sampler test.
   * - R8
     - A block straddling a change of configuration averages two means into the window.
     - minor
     - A change of mode or configuration restarts the block without BLOCK_OK.
     - Row logic_bench: 200 samples near 40 cycles and then a configuration near 215 must give no
       BLOCK_OK. The planted logic fault cfg_write_keeps_block must fail it.
   * - R9
     - An attack on the last 53 samples of each block leaves the block mean in the window.
     - minor
     - The repetition count and adaptive proportion tests of NIST SP 800-90B run on every sample.
     - Row logic_bench: the last 53 samples of a block pinned at 40 must fail the block.
   * - R10
     - A window written with its low bound above its high bound made the search run forever.
     - minor
     - The bounds are registers that reset to 70 and 85. A bad window is refused with FAIL, and the
       search stops with FAIL after 500 trials.
     - Sampler test in Icarus (refused window), row logic_bench (refused window and FAIL after exactly
       500 trials on a window of 2 to 3 cycles).
   * - R11
     - Three idle inverters per stage switched on every edge, about 25 pJ/bit.
     - minor
     - Steering the input (R1) removes that charge. About 9 pJ/bit for the ring.
     - Stretch row energy_per_bit (model bench). The power-gated stage gives about 25 pJ/bit to 32 pJ/bit
       at tt, above the stretch limit.
   * - R12
     - Twenty whole-circuit races could fill the 30 minutes of CI on 8 cores.
     - minor
     - Two configurations aimed near 35 and 60 cycles, and one ss_hot run timed against 6 minutes of CPU.
       Revised after the first cut (F4, G1).
     - CPU time printed by the sample bench for every run (run below).
   * - S1
     - The two configurations of a mismatch sample may share the sign of Delta, so only one polarity of
       the shrinking tap pulse is ever tested, while the tuner accepts either sign.
     - serious
     - The sample bench picks the two configurations with opposite signs of Delta and fails unless the
       tap waveforms show one narrowing high phase and one narrowing low phase. The pulse bench sweeps
       both polarities.
     - Rows count_exact_typical and count_exact at every corner with both mismatch samples. Every
       sample bench run prints the narrowing phase of each race, and the bench fails unless one is high
       and one low. ``make pulse`` sweeps both polarities. Races whose low phase narrows ended in a
       runt at the tap that the counter misses (``make runt``), at ff_cold sample 1 on the schematic,
       at ss_hot sample 2 on the extracted core and at tt sample 2 with the trapezoidal method, so
       count_exact_typical and count_exact are unmet and listed.
   * - S2
     - Races aimed near 35 and 60 cycles never ripple from 255 to 256 and end at a random CLK phase, so
       the measured overhead leaves out the worst settling and the worst wait.
     - serious
     - The sample bench builds the overhead from the 255-to-256 settling time of the counter, measured
       at the same corner, one full CLK period, and the measured delay from the capturing CLK edge to the
       next START, and reports the larger of that and the overhead measured on the race.
     - Row overhead at every corner, built from the settling run, one CLK period and the measured
       capture-to-START delay of each race.

Findings S1 and S2 come from a second reading of the plan and the specification.

Review of the first cut
-----------------------

The first cut was read and run, and the plan was revised (stage, synchronizer, stop rule, budgets,
sample bench). Findings F1 to F10 concern the first cut and G1 to G5 the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - No 4:1 transmission-gate stage reaches 500 MHz at ss_cold or ss_hot. The first cut ran at
       223 MHz at ss_cold and 237 MHz at ss_hot.
     - serious
     - Power-gated output-mux stage, three recorded attempts, the slow-corner ring rows left unmet with
       their best figure, tt sized as a target of 116 ps a stage.
     - ``make stage`` and ``make floor`` (runs below), race bench at every corner, design notes
       'Ring frequency attempts'. The ring rows stay in signoff/pending.
   * - F2
     - Two equal reads can be a read during ripple, so the sampler can stop a running race.
     - serious
     - Three equal reads, second synchronizer flop on the falling edge of CLK.
     - Stop-rule test in ``make test`` (2,000 races at each of four periods, ripple delays of the
       transistor counter), the planted two-read rule that must fail it, and the captures inside a ripple
       counted in every final race of the sample bench (run below).
   * - F3
     - The same-draws check compared element delays, which depend on the next stage's choice, so no
       COUNT figure was printed.
     - serious
     - The same draws are confirmed by the deck texts, each chosen configuration gets a check of five
       revolutions and one re-aim, and the rows judge the measured races.
     - Rows count_exact_typical and count_exact, and the test of the deck comparison.
   * - F4
     - One revolution of the whole circuit cost 38 s of CPU at tt, so CI ran the main function at tt only.
     - serious
     - ``set xtrtol=7``, fewer devices, the time before START paid once per run, races aimed near 40.
     - CPU printed by the sample bench for every run, CI time (run below).
   * - F5
     - Saturation at 511 was never simulated on transistors.
     - serious
     - A run from 480 past 511 at every corner that fails unless 511 holds for 40 ns.
     - Row counter_saturation (project's own), every corner.
   * - F6
     - The tuned frequency equalled the all-zero one by construction on nominal devices.
     - serious
     - The tuned configuration of each mismatch sample is the RTL tuner's pick for the model bench's own
       die of that sample at ss_cold, built from the same netlist, committed with the core's draws by
       ``make tuned``; the race bench fails unless its core drew alike.
     - Row ring_frequency_tuned (513.6 MHz and 513.7 MHz at tt, samples 1 and 2) and the project's row
       race_tuned_pick, which fails when the tuner's pick moves away from the committed one.
   * - F7
     - The pulse bench drove the tap node with sharper edges than the ring's.
     - minor
     - The pulse enters a real stage ahead of the tap node, which is loaded by the next real stage.
     - ``make pulse`` (run below).
   * - F8
     - Pending reasons and the README disagreed with the runs.
     - minor
     - Corrected.
     - Reading the pending list and the README against the last run at each review.
   * - F9
     - The code that decides count_error had no tests.
     - minor
     - Tests of a known answer, a reversed bit order, a factor of 2, a missing RANDOM_VALID and the
       worst of two races in both orders.
     - tests/test_sample.py.
   * - F10
     - The d_cosim smoke test did not run, and two benches ran at every corner with no row.
     - minor
     - The smoke test runs in ``make test``. The stage bench moved to ``make stage``, and the pulse bench
       runs its retention part in CI under a row of the project's own.
     - ``make test``, row counter_retention.
   * - G1
     - At 20 s a revolution and 40 s before START in every run, one corner and sample took 42 minutes.
     - serious
     - One run for the four characterisation races and one for both checks, races aimed near 40.
     - CPU printed by the sample bench (run below).
   * - G2
     - Health-test cutoffs set for the steered stage's entropy would raise ALERT on most blocks.
     - serious
     - The min-entropy comes from .noise on the real node, and the cutoffs follow from it.
     - Model bench (min_entropy_bits) and the cutoffs in rtl/auroraring_health.sv, set from 0.40 bits
       (51 repeats, 433 of 512). Row logic_bench. The model gave 0.35 and 0.33 bits at ss_cold in the CI
       run of commit 7d17273, below the cutoffs' figure, and that gap is open (signoff/pending,
       health-test-cutoffs).
   * - G3
     - At 1 ps of element sigma a random configuration hits the window about once in 100,000 trials.
     - serious
     - Budget 2.5 ps to 5 ps at ss_cold, checked on both mismatch samples before the sizes are frozen.
     - Element sigma printed by the sample bench. On the folded core both samples at ss_cold give
       3.69 ps and 3.65 ps, inside the budget of 2.5 ps or more that H6 set (CI run of commit 7d17273).
   * - G4
     - Nothing showed tt out of reach.
     - minor
     - tt is a sizing target with attempts of its own.
     - Race bench at tt, design notes 'Ring frequency attempts'.
   * - G5
     - Headers of 18 um and footers of 12 um for 64 inverters exceed the core area.
     - minor
     - Headers and footers at four times the inverter width.
     - Core area figure auroraring_core.area_um2, 4,776 um2 on the folded core (H5).

Review of the drawn core
------------------------

The first drawn core was read and run, and the plan was revised (reading of a ring cycle, tap buffer, layout,
budgets, characterisation). Findings H1 to H11 concern that core and the revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The reading of a ring cycle as a bare rising VDD/2 crossing at the tap counted runts that stage 5
       never answered, in three races (ff_cold 0xcf827c66, ss_hot 0x651605e5, tt 0x664c8904), and the
       tap buffer did not count them, so COUNT read one short.
     - serious
     - A cycle is a tap rise that ring node n5 answers with its own fall. The tap buffer's first stage
       is 1.2/1.2 um into 3.2/4.4 um, which puts the counter's runt thresholds 10.7 mV to 43.5 mV below
       stage 5's at every corner and for both phases, 3.5 mV past the 40 mV budget at ff_hot (H12). No
       replica of a ring element stands in front of the buffer.
     - Rows count_exact_typical and count_exact, the tests of the reading in tests/test_waveform.py,
       ``make runt`` (design notes, 'Runt thresholds of stage 5 and the tap buffer').
   * - H2
     - Each drawn ring node carried 17.5 fF of wiring and coupling, so the extracted ring ran 221 MHz at
       ss_cold, where 8 Mb/s at a mean of 85 needs 245 MHz.
     - serious
     - Folded stage tile with abutting tiles and no select track beside a ring node. The worst node now
       carries 4.87 fF and a stage-to-stage node 3.2 fF, and the extracted ring runs 299.4 MHz at
       ss_cold.
     - Row ring_node_wiring of signoff/core.toml, the race bench on the extracted core, the model's
       throughput row.
   * - H3
     - count_exact_typical and count_exact went back to the pending list after they had been met.
     - serious
     - Both leave the pending list with H1, and a later miss is mended as a design fault.
     - CI.
   * - H4
     - CI took 71.5 minutes and 535 CPU-minutes, 90% of it in ten sample runs of 2,269 s to 3,259 s.
     - serious
     - Fewer fingers (952 extracted devices against 1,202), characterisation and checks on a deck of the
       core alone that draws the whole circuit's mismatch, a characterisation that sees the previous
       stage's inverter, and races aimed lower above 30 cycles.
     - The CPU that the sample bench prints and the time of CI (results below).
   * - H5
     - A 2,000 um2 core lay below the kit's density for about 2,400 um of gate width.
     - serious
     - Budget 4,800 um2. The folded core takes 4,776 um2.
     - The area that ``make core`` prints (figure auroraring_core.area_um2).
   * - H6
     - The upper end of the element mismatch budget had no failing case.
     - minor
     - Budget 2.5 ps or more at ss_cold, and the tuning yield judges the upper side.
     - element_sigma_ps of the sample bench, row tuning_yield.
   * - H7
     - The synchronizer's time constants were overstated, 7.5 of them in half a CLK period at ss_cold.
     - minor
     - The design notes state the rate of the two-rank chain, 3.3 s between failures of continuous
       racing at ss_cold, and show that a failure changes no published count.
     - ``make synchronizer`` (figure mtbf_chain_s), design notes 'Metastability of the synchronizer
       flop'.
   * - H8
     - 500 MHz at tt was thought out of reach on a drawn core.
     - minor
     - The folded core is the fourth tt attempt, and it runs 507.8 MHz at tt.
     - Row ring_frequency_zero at tt, design notes 'Ring frequency attempts'.
   * - H9
     - The runt bench replayed the tap from an ideal source at three corners.
     - minor
     - Runts are made by a real stage 3 and stage 4 at all five corners, for both phases.
     - ``make runt``.
   * - H10
     - With every stage on one inverter in the characterisation, the checks' Delta missed the prediction
       by 10 ps rms.
     - serious
     - Each element's delay is d_i(a) + p_i(c), own and previous stage's inverter, fixed by eight
       characterisation races. The model takes the same form.
     - prediction_rms_ps of the sample bench (results below), row model_frequency_agreement.
   * - H11
     - The kit scales its parasitic capacitors by 1.1 at cap wcs and 0.9 at bcs, and signoff simulates the
       extracted capacitors unscaled, so the slow-corner ring is optimistic.
     - minor
     - The race bench prints f_zero_capscaled_mhz with the kit's factor carried on the extracted ring node
       wiring, 296.8 MHz at ss_cold and 309.4 MHz at ss_hot against 299.4 MHz and 312.0 MHz unscaled.
     - Race bench; a 'tool:' row in signoff/pending.
   * - H12
     - Races ending in a narrowing low tap phase at ss_cold and ff_cold counted one short; the 0.3/0.3 um
       first stage needed deeper dips than stage 5.
     - serious
     - First stage 1.2/1.2 um into 3.2/4.4 um.
     - Row tap_pulses_counted, ``make runt``.

The CI run of commit 7d17273 (``.ci/run`` on a clean clone with an empty HOME, 8 cores) covers H1 to H4, H6
and H10 on the folded core. Its ten sample runs counted every race exactly (34 to 44 cycles, one narrowing
high and one narrowing low tap phase a sample) and took 853 s to 1,312 s of CPU each, 175 CPU-minutes in all
against 446 in the CI run of commit a994ea3. The whole run took 36.7 minutes and 272.5 CPU-minutes. The
prediction of Delta from the own and previous inverter form missed the checks by 1.0 ps to 1.8 ps rms at
tt and at the fast corners, 2.0 ps and 2.9 ps at ss_hot, and 2.5 ps and 3.7 ps at ss_cold, where the 3 ps aim
is missed on mismatch sample 2. No sample needed a second check run.

The CI runs of commits 214a581 and 395400f, which add the tuner's picks to the race bench (F6) and the
planted fault narrow_stage_supply, gave the same figures to the last printed digit, and the tuned ring ran
513.6 MHz and 513.7 MHz at tt. They took 364.7 and 366.1 CPU-minutes and 53.6 and 55.2 minutes, over the
300 CPU-minute budget; the same sample and model runs cost 24% more CPU on the machine than in the run of
7d17273 (design notes, 'CI over its CPU budget'). The CI run of commit 7122fc4, after a review that changed
no behaviour, gave the same figures again in 58.0 minutes and 388.7 CPU-minutes.

Recorded runs
-------------

Each run below was made on the schematic with estimated wire loads. The sample bench's whole-circuit runs
use ``set xtrtol=7`` and a 50 ps maximum step in every run.

F1, stage and floor
~~~~~~~~~~~~~~~~~~~

``make stage`` drives a chain of four stages per inverter choice from an sg13g2_buf_1 and measures the
third, loaded by the fourth and its own wire load. ``make floor`` measures an sg13g2_inv_1 at fan-out four
and the stage's 1.8/2.4 um transmission gate at three levels. Nominal devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - Budget
   * - Stage delay, mean of rise and fall (worst edge)
     - 127.8 ps (133.7 ps)
     - 210.4 ps (211.9 ps)
     - 204.9 ps (214.6 ps)
     - 116 ps at tt, 210 ps at ss
   * - FO4 of sg13g2_inv_1
     - 79.2 ps
     - 123.6 ps
     - 123.2 ps
     -
   * - Gate at mid-rail
     - 3.23 kohm
     - 68.3 kohm
     - 7.39 kohm
     -
   * - Gate 0.1 V above VSS and 0.1 V below VDD
     - 0.44 and 0.95 kohm
     - 0.60 and 1.31 kohm
     - 0.70 and 1.45 kohm
     -

The ring runs at 485.2 MHz at tt, 286.8 MHz at ss_cold, 301.4 MHz at ss_hot, 748.1 MHz at ff_cold and
697.7 MHz at ff_hot (race bench, nominal devices, 20 ps maximum step; a 5 ps step gives 0.49% more at tt).
The three attempts and the analysis are in the design notes ('Ring frequency attempts', 'Floor of a 4:1
transmission-gate stage'). With every stage on one inverter the ring stays between 286.8 MHz and 301.4 MHz
at the slow corners, above the 250 MHz that the stop rule budgets.

F2, stop rule
~~~~~~~~~~~~~

``make test`` runs the stop-rule test in Icarus: 2,000 races at each of 2.08 ns, 3.50 ns, 2.55 ns and
4.48 ns a revolution (seed 20261223), 30 to 100 cycles, with the ripple delays measured on the transistor
counter at tt and ss_cold (``make synchronizer``) and reads captured within a window around the measured
balance points of the flop. No race was cut short, and the worst overhead was 27.53 ns. The two-read rule,
applied to a copy of the project as the patch tests/cases/two_read_stop_rule.patch, missed 0, 970, 478
and 1,965 races at those periods. It is the [[fault]] two_read_stop_rule of signoff/auroraring.toml, so
``signoff run`` fails unless the stop-rule test (tests/rtl/stop_rule.sh) fails on that copy.

On the whole circuit, every final race of the sample bench prints the CLK rises that fell inside a ripple
through two bits or more. In ``signoff run signoff/auroraring.toml`` the races at ss_cold had 16
such captures, and every race published its exact count. No run placed a capture on a chosen ripple step
by setting the CLK phase; at ss_cold the ring and CLK beat slowly, so the captures sweep the ripple steps
within each race.

The flop's time constant at ss_cold is 266 ps, not the 40 ps to 57 ps the plan assumed, which gives the
synchronizer a mean time between failures of 1.7 ms there (design notes, 'Metastability of the
synchronizer flop'). This is recorded and not yet improved.

F5 and F7, counter
~~~~~~~~~~~~~~~~~~

The saturation bench presets the count to 480 through the operating point and steps it past 511 with a
1.4 ns tap period through stage 4. It held 511 for 40 ns running and 42 ns stopped low and high at every
corner, with the hold node at 77 mV to 173 mV (row counter_saturation, every corner). Counting from zero
(``--at preset=0``) at ss_hot with the first-cut stage gave the same result; at ff_cold that run did not
finish within 30 minutes.

``make pulse`` drives the tap node through stage 4 and loads it with stage 5, the tap buffer and its wire.
Phases are measured at the tap node.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage delay
     - Budget (2 stage delays / 1.3)
     - Shortest high phase counted
     - Shortest low phase counted
     - Passed by stage 5 and missed
   * - ss_hot
     - 212.6 ps
     - 327.1 ps
     - 325.2 ps
     - 307.3 ps
     - none
   * - ff_cold
     - 89.1 ps
     - 137.0 ps
     - 123.6 ps
     - 122.3 ps
     - none

Both budgets are met, the one at ss_hot by 2 ps. The count held with the tap stopped high or low for 40 ns
at every corner (row counter_retention).

F3, F4, G1 and G3, sample bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/auroraring.toml -j 8`` at commit 6824f90 (run A) ran the sample bench at every corner
on mismatch samples 1 and 2. Each sample takes one characterisation run (all stages on inverter 0, then 1,
2 and 3, CFG_IN rewritten while ENABLE is low), one check run and two final races side by side, and a
settling run of the counter alone preset to 250.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring on inverters 0 to 3
     - Settling 255 to 256
     - sigma(t_f - t_r)
     - Races (cycles)
     - Captures inside a ripple
     - CPU a sample
   * - tt
     - 470.0, 470.4 MHz
     - 1.50 ns
     - 2.43, 2.39 ps
     - 59/62, 36/47
     - 6, 3
     - 2,102 s, 1,664 s
   * - ss_cold
     - 281.2, 281.5 MHz
     - 2.46 ns
     - 4.33, 4.54 ps
     - 25/94, 45/53
     - 7, 9
     - 2,374 s, 2,107 s
   * - ss_hot
     - 293.5, 293.8 MHz
     - 2.42 ns
     - 3.73, 3.95 ps
     - 30/47, 38/70
     - 3, 8
     - 1,620 s, 1,965 s
   * - ff_cold
     - 727.5, 728.2 MHz
     - 1.00 ns
     - 1.58, 1.67 ps
     - 35/47, 31/46
     - 2, 1
     - 1,658 s, 1,619 s
   * - ff_hot
     - 683.4, 684.4 MHz
     - 1.09 ns
     - 1.90, 1.84 ps
     - 44/64, 39/41
     - 3, 2
     - 1,475 s, 1,232 s

COUNT equalled the ring cycles read from the tap waveform in all 20 races, and every sample showed one
narrowing high phase and one narrowing low phase. The overhead was 26.2 ns to 27.8 ns, the larger of the
measured one and the one built from settling, one CLK period and the measured capture-to-START delay. In
run A the re-aim changed one or two stages from the characterisation's prediction without a check of its
own, and one race at ss_cold ran 25 cycles, below the 30 of count_cases_shortest. The bench now checks two
configurations of each sign, re-aims where neither lands within 33 to 60 cycles with two rechecked
neighbours, and races the checked configuration that lands within 33 to 60 cycles nearest 44 (else the
shortest above 33). ``signoff sim
signoff/auroraring.toml sample --corner ss_cold,tt --samples 2`` (run B) on that rule gave COUNT equal to the ring cycles in all eight races, of 33 and 44 cycles
(tt sample 1), 40 and 44 (tt sample 2), 38 and 44 (ss_cold sample 1) and 38 and 47 (ss_cold sample 2), at
1,706 s to 2,475 s of CPU a sample. In ss_cold sample 2 no check of the negative sign landed within 33 to
60 cycles after the re-aim, and run B raced the one checked at 32.5 cycles (it ran 38). The rule was then
changed to race the shortest checked race above 33 cycles in that case, which picks the one checked at
67.5 cycles there; that rule runs first in CI.

A revolution of the whole circuit costs about 16 s of CPU while racing at tt, within the 20 s budget, and
a sample 1,232 s to 2,374 s, so the 30 minute budget of a sample is missed by up to 10 minutes where the
re-aim ran long. Run A took 48 minutes on 8 cores against the 45 minute aim of CI.

G3's budget of 2.5 ps to 5 ps for sigma(t_f - t_r) at ss_cold is met on both samples: 4.33 ps and 4.54 ps in run A, pooled within each stage over its four
inverters. An earlier deck of the same netlist, before the configuration buffers became inverters and so
with other draws, gave 5.28 ps on sample 1, above the budget; the budget is checked again when the sizes
are frozen for the layout.

The drawn core
~~~~~~~~~~~~~~

``make core`` draws the core with ``layout/auroraring_core.py`` and runs ``signoff run signoff/core.toml``
on it. DRC has zero errors, LVS matches, the planted layout fault (the missing via of the ring turn) fails
LVS, the planted circuit fault (NAND B drawn with 0.6 um pull-down fingers in both views) fails
injection_skew_core, and injection_skew_core is met on the extracted core alone at every corner. The
figures below are from the CI run of commit a994ea3, with the wider NAND START devices and START buffer
and the trapezoidal method:

=========  ===============  ==============
Corner     Worst of 30      Mean of 30
=========  ===============  ==============
tt         2.07 ps          0.66 ps
ss_cold    4.08 ps          1.03 ps
ss_hot     3.72 ps          1.00 ps
ff_cold    1.16 ps          0.34 ps
ff_hot     1.06 ps          0.34 ps
=========  ===============  ==============

Before those changes, with gear, the worst was 3.33 ps at ss_cold on the core alone and 5.149 ps at
ss_cold in the whole circuit. The worst values depend on which draws a netlist gets, so the mean is the
better measure of the change.

The core is 273.6 um by 18.5 um (5,062 um2 against 2,000 um2), and ``make rules`` finds no LU.b or
wide-line spacing error in it (136 N+ areas, one continuous substrate tie). Its wiring is 1,630.7 fF in
all, about 17.5 fF on each ring node. With the core's layout key, every bench of signoff/auroraring.toml
simulates the extracted core.

Where the runs differ from the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The synchronizer flop's time constant at ss_cold is 266 ps, so the half CLK period gives 7.6 time
  constants there, not 35 to 50. At tt it gives 34.9.
- The three-read rule holds at a 2.55 ns revolution only while the capture time of a read is uncertain by
  less than about 75 ps (stop-rule test with its window widened).
- sg13g2_inv_1 at fan-out four takes 123.6 ps at ss_cold in ``make floor``, where the plan quotes 127 ps.
- The saturation gate does not stop the clock of bit 0. It pulls the TSPC's input node low, so the clock
  still toggles and the hold node fights the precharge in every low tap phase (77 mV to 173 mV at the five
  corners, saturation bench).
- The adopted stage has footers of 9.6 um against the 8 um that the core area assumed, so the area is
  checked again when the core is drawn.
- The drawn ring nodes carry about 17.5 fF of wiring against the plan's 1 fF, and the ring runs 379.6 MHz
  at tt and 220.5 MHz at ss_cold on the extracted core (race bench, CI run of commit a994ea3), below the
  250 MHz budget at the slow corners.
- Gear integration with reltol 1e-4 damped Delta to about a third of its value in a reference run, so
  every simulation now uses the trapezoidal method (design notes). Element sigma(t_f - t_r) at ss_cold is
  5.48 ps and 5.15 ps with it, above the G3 budget.
- The drawn core takes 5,062 um2 against the 2,000 um2 budget (``make core``).
- The tap buffer counts a runt at the tap node only 0.2 V to 0.3 V past VDD/2 (``make runt``), so a race
  that ends in a shallower runt counts one cycle short of the reading.


Crossings
~~~~~~~~~

``make crossings`` runs the skew, race, saturation, pulse and stage benches at two corners of
benches/design.toml, fast devices with worst-case passives (ff_wcs, 1.32 V, -40 C) and slow devices with
best-case passives (ss_bcs, 1.08 V, 120 C), and at ff_hot with the supply at 1.08 V. The skew ran 30
mismatch samples and the race's tuned configuration 30 as well. The figures below were read from the run
folders before the stage benches of these runs had finished, so the stage figures are not given here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst skew
     - Ring, all-zero and samples
     - Saturation errors
     - Retention errors
   * - ff_wcs
     - 1.13 ps
     - 734.9 MHz to 749.1 MHz
     - 0
     - 0
   * - ss_bcs
     - 3.02 ps
     - 299.5 MHz to 305.8 MHz
     - 0
     - 0
   * - ff, 1.08 V, 120 C
     - 1.82 ps
     - 483.0 MHz to 494.3 MHz
     - 0
     - 0

Every block works at the crossings. The ring at fast devices, 120 C and 1.08 V runs below 500 MHz, as it does
at tt and the slow corners, so the ring-frequency rows would miss there too. That case stands in
signoff/pending under crossing-ring-low-supply.

First-cut runs
~~~~~~~~~~~~~~

The runs below belong to the first cut and are kept as its record.

R1, one stage between two stages
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/auroraring.toml stage --corner ss_hot`` (schematic, nominal devices) drives a
chain of four stages per inverter choice from an sg13g2_buf_1 and measures the third stage, loaded by
the fourth and its own load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
     - Budget
   * - ss_hot
     - 243.0 ps
     - 261.8 ps
     - 95 ps
   * - tt
     - 147.7 ps
     - 159.3 ps
     -

The four inverter choices agree within 0.05 ps. The budget is missed by a factor of 2.8. The first cut
gave 277.6 ps and 286.8 ps. Scaling the whole stage, scaling the gates against the inverter and sizing one
device at a time (recorded in the design notes) brought the mean to 252 ps at best, and even with the
gate junctions removed the stage takes 204 ps. An inverter of sg13g2_inv_1 widths at fan-out four takes
119 ps to 124 ps at ss_hot in the same simulator, so the budget is below a plain FO4 delay in these
models. The ring therefore runs at 237.5 MHz at ss_hot and 389.3 MHz at tt (race bench in CI), and the topology
does not hold at the slow corners. The ring frequency rows stay open with these figures.

R3, shortest tap phase counted
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/auroraring.toml pulse --corner ss_hot`` and ``--corner ff_cold`` (schematic,
nominal devices). Two sg13g2_inv_1 in series drive the tap node, which is loaded by the real stage 5, the
tap buffer and a wire. Each run clears the counter, sends five pulses of one width and reads the count.
The width shrinks until the first miss and is then bisected, for short high phases and for short low
phases. Phases are measured at the tap node.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest high phase counted
     - Shortest low phase counted
     - g_c with 30% margin (budget)
     - Stage 5 stops passing
   * - ss_hot
     - 181.7 ps
     - 176.1 ps
     - 146 ps
     - about 215 ps to 223 ps
   * - ff_cold
     - 70.7 ps
     - 68.3 ps
     - 54 ps
     - between 75.6 ps and 82.1 ps

Both budget figures are missed. They were derived from the budgeted 95 ps stage, and the real stage is
2.6 times slower (R1), so the collapse gap that the sample bench measures at ss_hot is 467 ps, not 190 ps.
At both corners the counter counts every pulse that a ring stage still passes on. The first cut did not:
it missed 226.5 ps and 213.5 ps pulses at ss_hot, and 88.4 ps and 83.0 ps pulses at ff_cold, that stage 5
still passed. The fixes (a four-stage tap buffer at a fan-out near 1.6, the TSPC's clocked device next to
its output node and a keeper sensed from its own inverter) are recorded in the design notes. The TSPC
holds either state for 40 ns with its clock stopped high or low at ss_hot, ff_cold and ff_hot.

R12, CPU time of a whole-circuit sample
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/auroraring.toml sample --corner ss_hot`` (schematic, mismatch sample 2). Every
whole-circuit run simulates about 2,000 PSP103 devices, and each device evaluation costs about 17 us, so
a revolution of the ring with its two racing edges costs about a minute of CPU at any corner. At ss_hot
the characterisation runs and the 255-to-256 settling run took about 6 minutes of wall time side by
side, and the final run aimed at 60 cycles (predicted 60.0 cycles, a 4.19 ns revolution) had used 42.2
minutes of CPU when it was stopped, unfinished, to free the machine for CI. The 6 minute budget is missed
by more than a factor of seven on that one run. The short final run of the same sample ended early
because of the double-clocked controller described in the design notes, and the run was not repeated.

At tt in CI each final run took about 40 minutes of CPU (both final runs of a sample run side by side),
and a whole sample, settling and characterisation included, took about 75 minutes of wall time.

Because of this cost, CI runs the sample bench at tt only (two mismatch samples, in parallel), and the
COUNT, race-length and overhead rows at the other corners stay open in signoff/pending. The whole CI run
took 65 minutes on 8 cores, against its 30 minute aim.
