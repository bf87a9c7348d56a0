auroraring datasheet
====================

auroraring is a true random number generator for the secure subsystem of an IHP SG13G2 system-on-chip. Two
falling edges are launched half a ring apart into an even ring of eighteen inverting elements, two NANDs
and sixteen tunable stages. Each revolution changes the gap between the edges by the residual rise-fall
mismatch of the ring, Delta, plus thermal jitter, and the ring stops when one edge overtakes the other. A
ripple counter counts the revolutions, a two-rank synchronizer brings the count into the CLK domain, and
the three least significant bits of each count are the random output. Every stage holds four power-gated
inverters behind a transmission-gate 4:1 mux, so the 32 configuration bits choose among 4^16 rings. A
controller searches them for one whose mean count sits in a window, 70 to 85 cycles by default, and checks
every block of 256 samples while it runs.

Block diagram
-------------

.. code-block:: text

                 CFG[31:0]                 TAP (stage 4)               COUNT[8:0]              COUNT_SYNC[8:0]
    controller ─────────────┐   ┌────────────────────────────┐ ───────► counter ───────────► synchronizer ──────────► controller
    (SystemVerilog)  START ─┴─► │ injector + 16-stage ring   │           TSPC bit 0,            2 x sg13g2_dfrbp_1
                                │ (the drawn core)           │ ─► dummy  8 x sg13g2_dfrbp_1     per bit, rising
                    CNT_RST_N ──┼────────────────────────────┼─────────► saturates at 511       then falling CLK
                                └────────────────────────────┘

.. image:: auroraring_core.png

The drawn core (ring and injector) is 162.45 um by 29.40 um, 4,776 um2. Stages 13 to 16, NAND A and stages 1
to 4 run along the top row and the point-symmetric image below, so element i is the image of element i+9
and the tap at the top right is the image of its dummy at the bottom left.

Ports
-----

=====================================  =========  ======  ===================================================
Port                                   Direction  Width   Description
=====================================  =========  ======  ===================================================
VDD, VSS                               supply     1       1.08 V to 1.32 V, one supply for every block
CLK                                    input      1       200 MHz control clock
RST_N                                  input      1       controller reset, active low
REG_WE                                 input      1       register write strobe, taken on the rising CLK edge
REG_ADDR                               input      2       register address
REG_WDATA                              input      32      register write data
RANDOM                                 output     3       three least significant bits of the last count
RANDOM_VALID                           output     1       one CLK cycle for each new sample
COUNT                                  output     9       last count, for monitoring
BLOCK_OK                               output     1       one CLK cycle at the end of a block of 256 samples that passed
READY                                  output     1       a configuration is accepted
ALERT                                  output     1       the last block failed (mean out of window, timeout or health test)
FAIL                                   output     1       the search ended without a configuration, or a window was refused
CFG                                    output     32      configuration in use
=====================================  =========  ======  ===================================================

Registers
---------

Registers are write-only and take effect on the CLK edge that samples REG_WE.

=======  =========  =====  ============  =========================================================================
Address  Name       Bits   Reset         Function
=======  =========  =====  ============  =========================================================================
0        CONTROL    0      0             ENABLE: races run while set
                    1      0             MANUAL: the configuration comes from CFG_IN and no search runs
1        CFG_IN     31:0   0             configuration of manual mode; stage k takes bits 2k-1 and 2k-2
2        WINDOW     8:0    70            lowest accepted block mean, in cycles
                    24:16  85            highest accepted block mean, in cycles
=======  =========  =====  ============  =========================================================================

A window whose low bound is not below its high bound is refused: FAIL rises and the old window stays.

Operation
---------

While RST_N is low, START and CNT_RST_N are held low, so every race opens with a cleared counter. With
ENABLE set, the sampler raises START, and both NANDs of the injector launch their edges together. The
counter counts every ring cycle at the tap, a rising crossing of VDD/2 that the next ring node answers. When
the ring collapses the count stops, or it saturates at 511 as a timeout. The last pulse of a race can die at
the tap as a runt. The counter counts every runt that the next ring node answers. It also counts a runt
that the next node does not answer if the runt falls short of the answered ones by less than 10.7 mV to
43.5 mV, depending on the corner (``make runt``, nominal devices), so a race that ends in such a runt
publishes one count more than the ring carried. The sampler compares each
COUNT_SYNC value with the two before it and lowers START on the CLK edge where three consecutive reads
agree, because a read taken while the ripple counter settles can equal the read before it. That value is
published on COUNT and RANDOM with RANDOM_VALID, and START rises again on the next edge.

In automatic mode (MANUAL clear) the tuner proposes 32 configuration bits from a 32-bit LFSR and takes 256
samples with each proposal. A block fails on a mean outside the window, on any timeout (the trial ends at
once) or on a health test. A failed trial raises ALERT and the next proposal is loaded while START stays
low. The first block that passes raises READY and pulses BLOCK_OK, and every later block is checked the
same way, so a disturbance that moves the mean or locks the count drops READY, raises ALERT and resumes the
search. After 500 failed trials in a row the search stops with FAIL until ENABLE is cleared. A write of
MANUAL or, in manual mode, of CFG_IN restarts the block without BLOCK_OK, and the sample of a race that ran
on the old configuration is left out. A consumer keeps the samples of a block and discards them unless
BLOCK_OK closes that block.

The repetition count and adaptive proportion tests of NIST SP 800-90B (Section 4.4) run on every 3-bit
sample. Their cutoffs, set in rtl/auroraring_tuner.sv, follow from 0.40 bits a sample at a false-alarm
probability of 2^-20 each: 51 equal samples in a row, or 433 equal to the first of a window of 512. The
model gives 0.33 to 0.84 bits a sample at ss_cold, the corner of least noise, as the tuned mean moves in
the window, so on the dies of least entropy the false-alarm probability lies above 2^-20; cutoffs for
0.33 bits would no longer catch a count locked for 53 samples. This stands as an open item.

Corners
-------

=======  =======  ======  ===========  ==================================
Corner   Process  VDD     Temperature  Passives (res, cap, hbt)
=======  =======  ======  ===========  ==================================
tt       tt       1.20 V  27 C         typical
ss_cold  ss       1.08 V  -40 C        wcs
ss_hot   ss       1.08 V  120 C        wcs
ff_cold  ff       1.32 V  -40 C        bcs
ff_hot   ff       1.32 V  120 C        bcs
=======  =======  ======  ===========  ==================================

Results
-------

Every figure comes from the CI run of commit 205e84c (``.ci/run``, which runs ``signoff run`` on both
sign-off configurations) unless its row names another command. Transistor figures simulate the extracted
core with the counter and synchronizer schematics, nominal devices unless mismatch samples are named. Model
figures come from the real-number model whose parameters the model bench measured at the same corner and
sample.

=================================================  ================  ==================================================  ==========
Figure                                             Limit             Result                                              Netlist
=================================================  ================  ==================================================  ==========
Ring node frequency, all-zero configuration        500 MHz or more   505.6 (tt), 298.1 (ss_cold), 310.7 (ss_hot),        extracted
                                                                     786.4 (ff_cold), 734.1 MHz (ff_hot); unmet at
                                                                     ss_cold and ss_hot, out of reach
Same, kit wiring factor on the ring nodes                            295.5 (ss_cold), 308.0 MHz (ss_hot)                 extracted
Ring node frequency, tuned configuration           500 MHz or more   503.1 and 506.7 (tt), 782.5 and 788.3 (ff_cold),    extracted
                                                                     727.6 and 734.9 MHz (ff_hot), samples 1 and 2,
                                                                     each in the tuner's pick for its die at ss_cold;
                                                                     unmet at ss_cold (297.7 and 299.3 MHz) and ss_hot
                                                                     (309.5 and 311.4 MHz), out of reach as the
                                                                     all-zero configuration is
COUNT against the ring cycles                      0 cycles          0 in 20 races, every corner, samples 1 and 2        extracted
Race length of those races                         30 to 100         32 to 44 cycles                                     extracted
Reset plus readout overhead                        30 ns or less     26.2 ns to 27.8 ns                                  extracted
Injection skew, 30 samples a corner                5 ps or less      3.32 ps worst (ss_cold), core with its tap and      extracted
                                                                     dummy loads
Supply current while racing, tt                    1 mA or less      727.7 uA                                            extracted
Ring node wiring, worst node                       5 fF or less      4.92 fF                                             extracted
Tap pulses missed or miscounted by the counter     0                 0 at every corner, both phases                      schematic
Model against transistor ring frequency            3% or less        0.28% worst (ff_hot)                                model
Raw throughput, 3 bits a sample, ss_cold           8 Mb/s or more    10.72 and 10.82 Mb/s                                model
Tuning within 500 trials, 100 dies, ss_cold        95% or more       100% on both samples                                model
NIST tests on 1 Mbit, ss_cold (stretch)            P 0.01 or more    below 1e-6, missed                                  model
Energy per raw bit, tt (stretch)                   20 pJ/bit         44.3 pJ/bit, missed                                 model
Min-entropy per 3-bit sample, ss_cold                                0.41 and 0.84 bits (estimate from .noise)           model
Mean count before and after tuning, ss_cold                          154.0 and 60.0, then 76.2 and 75.4 cycles           model
Controller flow, slow and fast, 5% derate          no violation      0 violations, setup 0.172 ns, hold 0.118 ns         routed
Logic bench around the model                       0 failures        0 of 6 cases                                        RTL
Outputs unknown after reset                        0                 0                                                   RTL
Core area, ring and injector                       4,800 um2         4,776 um2                                           layout
=================================================  ================  ==================================================  ==========

The skew row is judged on the drawn core alone (signoff/core.toml), the block that holds the injector. The
tap pulse row is the project's own: a pulse sweep through stages 3 and 4 into the tap node, with stage 5, the
tap buffer and the counter behind it, finds no pulse that stage 5 answers and COUNT misses, and the counter's
threshold lies 7.5 mV (ss_cold, high phase) to 42.7 mV (ff_hot, high phase) below stage 5's.

Outside CI, ``make runt`` puts the runt thresholds of the tap buffer and counter 10.7 mV to 43.5 mV below
stage 5's at every corner and for both phases (nominal devices), ``make pulse`` counts tap phases down to
332 ps (high) and 360 ps (low) at ss_hot and 127 ps and 142 ps at ff_cold, and ``make synchronizer`` gives the
two-rank chain 3.3 s between failures of continuous racing at ss_cold, where a failure changes no published
count.

Open rows
---------

The rows below are open, each with its reason in signoff/pending.

=========================  ============================================================================
Item                       Reason
=========================  ============================================================================
ring_frequency_zero        298.1 MHz at ss_cold and 310.7 MHz at ss_hot, out of reach for a 4:1
                           transmission-gate stage in this kit; four attempts recorded, which the locked
                           row names without the files that signoff reads as records, so it stays open
ring_frequency_tuned       297.7 and 299.3 MHz at ss_cold and 309.5 and 311.4 MHz at ss_hot on samples 1
                           and 2, out of reach for the same reason as the all-zero configuration, and open
                           for the same lack of record files
extracted-wiring-corners   signoff simulates the extracted capacitors unscaled at the capacitor corners;
                           the race bench prints the scaled ring beside
health-test-cutoffs        the model's min-entropy at ss_cold falls to 0.33 bits on some tuned dies, below
                           the 0.40 bits that the cutoffs follow from, and cutoffs that catch a 53-sample
                           lock need 0.385 bits; out of reach at the default window, three attempts
                           recorded
ci-cpu-budget              CI took 415.5 CPU-minutes and 61.4 minutes on 8 cores against a budget of 180
                           CPU-minutes and 30 minutes, so a machine of 2 cores would not finish it
=========================  ============================================================================

Plots
-----

The plots are written by ``python3 doc/plots.py RUN`` (``make datasheet``) from the sign-off run named with
each.

.. image:: ring_frequency.png

Ring node frequency of the all-zero configuration at every corner (race bench, extracted core, nominal
devices, CI run of commit 205e84c).

.. image:: counts.png

Counts of the model die of ss_cold mismatch sample 1 before and after tuning (model bench, CI run of commit
205e84c).

.. image:: tuning_trials.png

Trials that the tuner took on each of 100 model dies drawn from the scatter of ss_cold mismatch sample 1
(model bench, CI run of commit 205e84c).
