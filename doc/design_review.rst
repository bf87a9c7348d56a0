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
     - Bench ``stage`` at ss_hot (run below), rows ring_frequency_zero and ring_frequency_tuned.
   * - R2
     - Without the synchronizer's second flop and the cycle that START spends low, the overhead came to
       32.5 ns to 33 ns against 30 ns.
     - serious
     - The sampler stops the race on the edge that sees the second equal value, restarts on the next,
       and publishes only if the third value, arriving on that edge, agrees.
     - Row overhead, with the CLK phase at collapse printed by the sample bench. Sampler test in Icarus.
   * - R3
     - A TSPC budgeted by toggle rate alone stops counting about 53 cycles before collapse at ff_cold,
       because one tap phase shrinks to the collapse gap g_c.
     - serious
     - Tap buffer and TSPC are budgeted by the shortest phase they count, g_c with 30% margin.
     - Bench ``pulse`` at ss_hot and ff_cold (run below), rows count_exact_typical and count_exact.
   * - R4
     - NANDs of ring size give about 4.8 ps sigma of skew, near 11 ps worst over 30 samples.
     - serious
     - NAND pull-down devices of about 0.8 um² gate area, one START buffer with mirrored branches.
     - Row injection_skew, 30 mismatch samples at every corner.
   * - R5
     - Thermal jitter was overstated by a factor of three, and so was the min-entropy.
     - serious
     - The estimate is now 1.2 to 2.2 bits per 3-bit sample, and the NIST stretch row is expected to
       be missed at the default window.
     - Model bench (not yet built), stretch row nist_tests.
   * - R6
     - Configurations chosen on the core deck's mismatch draws were judged on the whole-circuit deck's,
       which are different draws.
     - serious
     - Every run of the sample bench uses the one whole-circuit netlist and changes only the
       configuration and the stop time. The bench fails when the element delays of a final run differ
       from those it predicted from by more than 0.5 ps.
     - Rows count_cases_shortest and count_cases_longest. In CI at tt the check failed: the final
       runs differed from the prediction by 1.3 ps to 3.3 ps (design notes), so the COUNT rows are open.
   * - R7
     - After a reset in mid-race the counter keeps its value, and the first race reports a false timeout.
     - minor
     - START and CNT_RST_N are held low during RST_N, and every race opens with a cleared counter.
     - Reset test in Icarus (row logic_reset) and the sampler test.
   * - R8
     - A block straddling a change of configuration averages two means into the window.
     - minor
     - A change of mode or configuration restarts the block without BLOCK_OK.
     - Logic bench (not yet built, the tuner is pending).
   * - R9
     - An attack on the last 53 samples of each block leaves the block mean in the window.
     - minor
     - The repetition count and adaptive proportion tests of NIST SP 800-90B run on every sample.
     - Logic bench (not yet built, the tuner is pending).
   * - R10
     - A window written with its low bound above its high bound made the search run forever.
     - minor
     - The bounds are registers that reset to 70 and 85. A bad window is refused with FAIL, and the
       search stops with FAIL after 500 trials.
     - Sampler test in Icarus (refused window). Search limit: logic bench, not yet built.
   * - R11
     - Three idle inverters per stage switched on every edge, about 25 pJ/bit.
     - minor
     - Steering the input (R1) removes that charge. About 9 pJ/bit for the ring.
     - Stretch row energy_per_bit (model bench, not yet built).
   * - R12
     - Twenty whole-circuit races could fill the 30 minutes of CI on 8 cores.
     - minor
     - Two configurations aimed near 35 and 60 cycles, and one ss_hot run timed against 6 minutes of CPU.
     - CPU time of the sample bench at ss_hot (run below).
   * - S1
     - The two configurations of a mismatch sample may share the sign of Delta, so only one polarity of
       the shrinking tap pulse is ever tested, while the tuner accepts either sign.
     - serious
     - The sample bench picks the two configurations with opposite signs of Delta and fails unless the
       tap waveforms show one narrowing high phase and one narrowing low phase. The pulse bench sweeps
       both polarities.
     - Rows count_exact_typical and count_exact, bench ``pulse``. In CI at tt each sample chose one
       configuration of each sign (sample 1: -27.1 ps and +16.1 ps, sample 2: +28.5 ps and -15.9 ps),
       and sample 2 showed one narrowing high phase and one narrowing low phase, both counted exactly.
       The row is still open because the bench stops on its R6 check.
   * - S2
     - Races aimed near 35 and 60 cycles never ripple from 255 to 256 and end at a random CLK phase, so
       the measured overhead leaves out the worst settling and the worst wait.
     - serious
     - The sample bench builds the overhead from the 255-to-256 settling time of the counter, measured
       at the same corner, one full CLK period, and the measured delay from the capturing CLK edge to the
       next START, and reports the larger of that and the overhead measured on the race.
     - Row overhead. In CI at tt the built figure was 26.8 ns (1.51 ns settling, 5 ns, 20.26 ns) against
       at most 25.5 ns measured on the races.

Findings S1 and S2 come from a second reading of the plan and the specification.

Recorded runs
-------------

R1, one stage between two stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
