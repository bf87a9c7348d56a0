Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that was made. The
entries up to 'Element delays of the final runs off the prediction' belong to the first cut, the rest
to the power-gated ring and the corners.

Co-simulation ports wider than 32 bits
--------------------------------------

The controller's first d_cosim wrapper had one 44-bit input and one 53-bit output. ngspice's Icarus shim
keeps each port of the top module in one 32-bit word, so the upper bits were lost. The wrapper
``auroraring_cosim`` now has two input ports and two output ports of at most 32 bits each. The d_cosim
instance still lists one input vector and one output vector, in declaration order.

Paths in sim_args
-----------------

ngspice neither expands ``$ROOT`` inside the ``sim_args`` of a d_cosim model nor keeps the case of the path.
The sample bench writes the top level into its run folder with the co-simulation pointed at a local
link, and the Icarus smoke test copies its deck with the project's root written in.

Whole-circuit runs too slow for CI
----------------------------------

The first whole-circuit decks used ``tran 2p``, which also sets a 2 ps maximum step. The supply current
deck took 7.7 minutes of CPU for 46 ns at tt. Evaluating the PSP103 devices takes about 80% of the time,
at about 17 us per device and iteration, so the cost scales with the timepoints of the whole circuit and
not with the activity of a block. The decks now give a maximum step of 20 ps to 50 ps, the register
writes follow reset on the first two CLK edges, and a final sample run stops as START rises again after the
first RANDOM_VALID. The four characterisation runs stop five revolutions after START.

Counter settling run
--------------------

Stepping the counter to 256 at a 1 ns period with nine sg13g2_dfrbp_1 loads took more than five minutes of
CPU at tt. The run now steps at 0.4 ns, which is still longer than twice the shortest phase that the
counter must count at ss_hot, and loads each output with 1.6 fF for the D input of the first synchronizer
flop (1.55 fF in the kit's typical Liberty).

Stage delay far over its budget
-------------------------------

The one-stage bench at ss_hot gave 277.6 ps (rise) and 286.8 ps (fall) on the first cut, against the 95 ps
stage budget. The stage has two transmission gates in series with its inverter, eight gate sides on every
ring node and the channel charge of the conducting gates. Sizing was tried in a scratch copy of the bench
chain, at ss_hot, by the mean of rise and fall:

- the first cut, inverter 1.0/1.4 um and both gates 0.5/0.8 um, gave 282.4 ps;
- the whole stage scaled 1, 2 and 4 times, with the gates at 0.25, 0.5 and 1 times their first ratio to
  the inverter, gave 257 ps at best;
- one size at a time from the doubled stage gave 252.3 ps, and that ratio scaled 0.5 to 3 times stayed
  within 248 ps to 269 ps;
- with the gate junction areas halved the stage is still 226 ps, and with them near zero 204 ps.

The adopted sizes (input gate 0.8/1.1 um, inverter 2.0/2.8 um, output gate 1.5/2.0 um) give 243.0 ps and
261.8 ps in the stage bench. In the same simulator an inverter of sg13g2_inv_1 widths takes 119 ps to
124 ps at fan-out four at ss_hot, so the 95 ps budget lies below a plain FO4 inverter here. The stage
topology cannot meet the ring frequency rows at the slow corners, and the rows stay open until the
architecture is changed.

Launch depending on the idle time
---------------------------------

The skew of one ss_cold sample moved from 1.18 ps to 1.31 ps as START stayed low from 0.5 ns to 2 ns.
The middle node of each NAND crept up by leakage through the ring-input device. A 0.3 um PMOS now holds
the middle node at VDD while START is low, and the launch no longer depends on the idle time.

Operating point of the core
---------------------------

Plain Newton fails on the core and counter, and gmin stepping took 700 to 1,400 iterations (source
stepping alone failed at ss_cold). The race and skew benches start from the static pattern of the ring
with ``uic``. The first hints had the nodes of the second half of the ring inverted, because NAND B's
output is high while START is low.

Tolerance of the whole-circuit runs
-----------------------------------

A 22 ns whole-circuit run at tt took 137 s with ``reltol=1e-3`` and 254 s with ``reltol=1e-4``, but the
ring node crossings of the two runs drifted apart by about 17 ps per revolution, far more than the
picosecond differences the sample bench predicts from. All runs keep ``reltol=1e-4``. The KLU solver,
now set for every simulation, took 115 s where the default solver took 208 s on a 20 ns run. KLU
gives wrong ``.noise`` results in ngspice, so a ``.noise`` deck must set the default solver back.

Counter missing pulses that the ring still carries
--------------------------------------------------

The pulse bench showed the first-cut tap buffer and TSPC missing 226.5 ps and 213.5 ps phases at ss_hot,
and 88.4 ps and 83.0 ps at ff_cold, that the next ring stage still passed. The TSPC's output keeper took
its sense from q, which carries the counter load, so a half-switched node was restored to the old state.
The clocked device of the first stack sat at the bottom, so its internal node was precharged and the
output fell late. The two-stage tap buffer ran at fan-outs of 2.7 and about 4, and narrow pulses
collapsed in it. The keeper now has its own small inverter, the clocked device sits next to the output
node, and the tap buffer has four stages (0.5/0.7 um to 2.0/2.8 um). Six stages and a 2:1 P:N ratio were
also tried and not kept: the first gained nothing, the second unbalanced the two phases. The tap buffer's
first stage is now wider, which adds about 0.45 um of gate to ring nodes n4 and n13.

A first pulse bench used a 700 ps period, and at ss_hot the tap node did not return to the rail between
pulses. The bench now uses a 1.2 ns period.

Final sample runs that never stopped
------------------------------------

The final runs of the sample bench end when START rises again after the first RANDOM_VALID, by an ngspice
``stop when`` on a flag node. The first version left the flag out of the ``save`` list, so ngspice could
not read it, printed an error at every step and ran on to the fallback stop time, three times the
predicted race. The flag node is now saved with the waveforms.

Sample bench past its time-out
------------------------------

The first sample run at tt ran its settling run, four characterisation runs and two final runs one after
another and hit the 40 minute time-out of the bench in the final runs. The settling run and the first
characterisation run now run side by side, then the other three characterisation runs, then the two
final runs, each ngspice run on one thread, and the bench's time-out is 150 minutes.

Controller clocked twice on a slow edge
---------------------------------------

In a sample run at ss_hot the controller published a sample 10 ns after START without lowering START,
and in every whole-circuit run START rose one CLK edge earlier than in the Icarus tests. The input bridges
of the co-simulation had thresholds at 0.45 and 0.55 of VDD, and an analog time point inside that band
made the bridge put out an unknown state. Icarus takes both 0 to x and x to 1 as rising edges, so the
sampler advanced twice on one CLK edge and compared a value with itself. The bridges now have one
threshold at half VDD, and START rises on the same edge as in the Icarus tests (17.9 ns at tt, from a
20 ns whole-circuit run).

Element delays of the final runs off the prediction
---------------------------------------------------

In the CI run at tt the sample bench stopped on its same-draws check. The element delays measured in the
final runs differed from those of the four characterisation runs by 3.34 ps and 2.14 ps on the short races
of samples 1 and 2, and by 1.29 ps on the long race of sample 2, against the 0.5 ps allowed. The races also
ran longer or shorter than predicted (37 and 46 cycles for 35 predicted, 51 for 60). The characterisation
runs put every stage on the same inverter, so each stage drives a next stage whose selected inverter has
the same index, while a final configuration mixes them. A likely cause is that the delay of an element
depends on the mismatch of the inverter selected in the next stage, which the prediction leaves out. This
has not been confirmed by a run. With the check lifted, the bench's own measurement read from the same
waveforms gives COUNT equal to the ring cycles in all three races (37, 46 and 51), one narrowing high
phase and one narrowing low phase in sample 2, and an overhead of at most 25.5 ns measured and 26.8 ns
built from the settling time, one CLK period and the capture-to-START delay (20.26 ns).

Power-gated stage
-----------------

The steered stage was replaced by four power-gated inverters behind a one-hot transmission-gate mux.
At the architecture's sizes (inverter 2/3 um, gate 1.6/2.4 um, header 12 um, footer 8 um, unshared
junctions, minimum-size decoder) the stage bench gave 240.6 ps at ss_cold and 142.5 ps at tt, the mean
of rise and fall. Shared diffusion and four-finger headers and footers brought this to 219.0 ps and 130.1 ps,
and select drivers of 1/1.5 um to 211.9 ps and 129.0 ps. Scaling the whole stage from 0.75 to 1.5 times
moved it by less than 3%. The adopted stage gives 210.4 ps (worst edge 211.9 ps) at ss_cold, 204.9 ps
(214.6 ps) at ss_hot and 127.8 ps (133.7 ps) at tt (``make stage``).

Select decoder
--------------

The first cut made both complements of the configuration bits and four NOR gates, 28 devices a stage and
22% of the whole circuit. pick1 and pick2 are now NANDs of one raw bit with pick3_n, pick3_n is the NAND of
the two bits and pick0 their NOR, each with one driver, 24 devices. No static full-swing form has fewer.
The drivers are stiff because ring edges couple into the selects through the gate channels and footers.

NAND too slow into the new stage
--------------------------------

With the power-gated stage the NAND's ring-input PMOS of 2 um took 167 ps to raise the four inverter
inputs of stage 1 at ss_cold, against 120 ps. At 4 um it takes 114.6 ps at ss_cold and 115.6 ps at
ss_hot (race bench), and the skew stays within 3.83 ps over 30 samples at ss_cold.

Ring frequency attempts
-----------------------

Every attempt was run through the race bench at every corner, nominal devices, 20 ps maximum step.
Attempts 1 to 3 ran on the schematic with the plan's loads, attempt 4 on the extracted folded core.

=====================================================  ======  =======  ======  =======  ======
Attempt (MHz)                                          tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================================  ======  =======  ======  =======  ======
1, steered stage (first cut)                           389.3   223.4    237.5   611.9    584.0
2, power-gated stage at the architecture's sizes       429.2   250.1    262.7   668.5    625.7
3, adopted sizes, shared diffusion, stiff selects      485.2   286.8    301.4   748.1    697.7
4, folded tile, extracted core                        507.8   299.4    312.0   789.7    737.2
=====================================================  ======  =======  ======  =======  ======

At tt, headers and footers at six times the inverter width gave 498.0 MHz and at eight times 503.2 MHz
(298.6 MHz at ss_cold), both beyond the core area. With every stage on one inverter the ring runs at
286.8 MHz to 286.9 MHz at ss_cold and 300.6 MHz to 301.4 MHz at ss_hot. A 5 ps maximum step gives a
0.49% higher frequency at tt than the 20 ps step of the bench.

Floor of a 4:1 transmission-gate stage
--------------------------------------

``make floor`` gives an sg13g2_inv_1 at fan-out four of 79.2 ps at tt, 123.6 ps at ss_cold and 123.2 ps
at ss_hot. At 500 MHz each of the eighteen elements may take 111 ps, so at the slow corners a plain
inverter driving four of its own size is already too slow. A stage's output node carries the four
inverter inputs of the next stage, and its drive passes a transmission gate in series. The stage's
1.8/2.4 um gate measures 68.3 kohm at mid-rail at ss_cold (7.39 kohm at ss_hot, 3.23 kohm at tt) against
0.60 kohm and 1.31 kohm 0.1 V inside the rails. At 1.08 V and -40 C the two thresholds nearly add up to
the supply, so the gate conducts only near the rails. The stage sits at 1.7 FO4 at the slow corners and
1.6 FO4 at tt.

Element mismatch
----------------

On the race netlist at ss_cold, all-zero configuration, sigma(t_f - t_r) of the stage elements was
3.05 ps on mismatch sample 1 and 4.54 ps on sample 2, inside the 2.5 ps to 5 ps budget. The
configuration's Delta was 2.8 ps and -7.7 ps.

Floor bench without its resistances
-----------------------------------

The first floor bench swept one transmission gate with ``alter`` and ``op`` after the transient. The
``save`` list held no source currents and the level variables lived in the transient's plot, so no
resistance was printed. The bench now holds three copies of the gate at fixed levels and saves their
source currents.

Metastability of the synchronizer flop
--------------------------------------

The time constant of sg13g2_dfrbp_1 was measured by sweeping the data edge against the CLK edge and
fitting clock-to-Q against the logarithm of the offset from the balance point
(``python3 benches/synchronizer.py metastability tt ss_cold``, part of ``make synchronizer``). It is
63.4 ps at tt and 266.3 ps at ss_cold, where the master latch sits near threshold at 1.08 V and -40 C.
The failure rate is f_CLK f_data T_w exp(-t_r/tau), with t_r = T_CLK/2 - t_CQ - t_su. At ss_cold,
T_w = 19.9 ps, t_CQ = 338 ps, t_su = 147 ps, t_r = 2.015 ns (7.6 tau) and f_data = 285.7 MHz, which
gives a mean time between failures of 1.7 ms. At tt, t_r is 34.9 tau and the mean time between failures
is 8.2e8 s. The inverter that clocks the second rank adds 116 ps to t_r, which is not counted here.

The architecture expected 35 to 50 time constants at ss_cold, which holds at tt only. A metastable read
can only occur while the counter moves, so it can corrupt one read of a running race but not the
published count, which the stop rule takes from three equal reads of a stopped counter. A corrupted
read that equals its two neighbours would need the same wrong value three times in a row. The failure
rate is recorded here and not yet improved; a third rank or a flop with a shorter time constant at
ss_cold would cost one CLK period of overhead or a cell outside the architecture.

Stop rule and reads during ripple
---------------------------------

The first cut stopped a race on two equal reads, and a read taken while the ripple counter settles can
equal the read before it although the ring still runs. The sampler now lowers START on the edge where
three consecutive reads agree, and the second synchronizer flop takes the falling edge of CLK, so the
capture-to-START time stays 20 ns. The stop-rule test (``make test``, seed 20261223, 2,000 races at each
of the periods 2.08 ns, 3.50 ns, 2.55 ns and 4.48 ns, lengths 30 to 100 cycles, ripple delays of the
transistor counter) cut no race short, with a worst overhead of 27.53 ns. The two-read rule, applied to a
copy of the project as a patch (the [[fault]] two_read_stop_rule), missed 0, 970, 478 and 1,965 races at
those periods. At 2.55 ns, where two
revolutions take about one CLK period, the three-read rule fails once the capture time of a read is
uncertain by 100 ps or more (17 of 2,000 races with the window edited to 100 ps), and it holds at 75 ps.
The measured ripple delays spread by 12 ps, and the balance points for rising and falling inputs differ
by 3 ps at tt and 12 ps at ss_cold.

Icarus limits met by the stop-rule test
---------------------------------------

Icarus 13 rejects unpacked array parameters and automatic variables in always blocks, and a call to an
automatic function returning int crashed vvp. The tables are module variables and the functions are
static. A static function runs the initializer of its local variable once, so every bit took the delay
of bit 0 until the index was computed inline.

Metastability bench settings
----------------------------

A failed ``meas ... when`` prints an error, which the bench reads as a failed run, so the output edge is
measured only after a max or min shows a crossing. With reltol 1e-7 and a 1 ps step the runs stopped with
'timestep too small', so the bench uses reltol 1e-6 and a 2 ps step. The first runs stopped half a period
after the clock edge, which flattened the curve near the limit, so the run now lasts a full period.

Counting to 511 too slow for CI
-------------------------------

Counting from zero to 511 on transistors costs about 2.4 s of CPU per tap period at tt, with about 760
PSP103 devices and about 175 time points per period, or about 22 minutes a corner. A reltol of 1e-3 cut
the time points 2.7 times but counted 8 of 12 edges. The saturation bench therefore presets the count to
480 through the operating point, and ``--at preset=0`` counts from zero outside CI (1238 s at ss_hot
with the first-cut stage). At ff_cold the run from zero did not finish within signoff's 30 minute limit
and gave no figure. The preset names the kit flop's internal nets, so it holds for the schematic only.

Pulse bench tallies and plots
-----------------------------

The pulse bench compared edge tallies, computed as a mean times a length, with ``eq``. At ff_cold a tally
was not an exact integer, so a counted train was read as a miss and the sweep stopped at 466 ps. Every
tally is now rounded before it is compared. In ngspice a vector that is first created after a ``tran``
belongs to that run's plot and is lost when the plot is destroyed. The sweep flag was lost this way, so
the pulse bench swept even with ``sweep=0``. Every result is now declared in the const plot before the
first run.

Retention windows that opened during a ripple
---------------------------------------------

The first retention windows opened 1.5 ns after the edge at the source. At ss_hot the ripple from 5 to 6
through two stages, the tap buffer, the TSPC and bit 1 takes longer than that, so a count that was still
settling was read as a retention error. The windows now open 3 ns after the edge and last 41 ns. For the
same reason the saturation bench reads 510 only in the last 0.2 period before the saturating edge,
because at a 1.4 ns period the ripple from 509 to 510 is still settling half a period after its edge.

Same draws confirmed by the deck text
-------------------------------------

The first cut's sample bench compared element delays of its final runs with those it predicted from and
stopped at 0.5 ps, so an element whose delay depends on the inverter selected in the next stage stopped
the bench although every run saw the same draws. The bench now writes one deck text for every
whole-circuit run of a sample, in a folder of its own with the register writes beside it, and fails
unless each deck equals the first once the stop time is masked. The rows judge the measured races.

Races far from their aim
------------------------

The first picks of the bench, aimed at 40 cycles from the four characterisation races, ran for 32 to
214 cycles on the check. An element's delay also depends on the inverter selected in the next stage,
which the characterisation (every stage on one inverter) cannot see, so the measured Delta of a pick
was 0.2 to 1.9 times the predicted one. The check measured Delta from the first three tap phases, and
the first phase of each kind carries the launch, which put sign-dependent errors of a factor of 2 into
the check (a race of 32 cycles was checked at 83). The check now races five revolutions and fits phases
1 to 4. A race also ends about where the linear prediction puts the shrinking phase at 4.5 element
delays, not at the two of the collapse gap, because the phase loses 30 ps to 58 ps in its last revolution
against 10 ps to 20 ps before. Within one race the phase shrinks by 3 ps to 15 ps a revolution at tt, not
by a constant Delta, so the check predicts a race to within about a quarter.

A re-aim that changed one or two stages of a checked configuration, raced without a check of its own,
ran 25 to 94 cycles for about 40 expected in ``signoff run`` at commit 6824f90, and the race of 25 cycles
at ss_cold failed count_cases_shortest. The bench now checks two configurations of each sign in one run,
re-aims where neither lands within 33 to 60 cycles with two neighbours of the best, checked in a second
run, and races the checked configuration of each sign that lands within 33 to 60 cycles nearest 44, a
little above 40 so that a check that errs by a quarter still gives 30 cycles or more. Where no check lands
in that window it races the shortest above 33 cycles, because the rows leave more room above than below.

Whole-circuit runs over their CPU budget
----------------------------------------

With ``set xtrtol=7`` a revolution of the first-cut whole circuit cost about 15 s of CPU while racing, and
the bench took 2,160 s a sample at tt, of which 150 s went to counting to 256 for the settling time. The
time before START and between races costs about 80 ms a time point, because the CLK edges and the
co-simulation set the step; a 200 ps maximum step saved only 5%. The settling run now starts the counter
at 250 through the operating point and takes 5 s (2.460 ns against 2.472 ns counted from zero at
ss_cold). Characterisation races last whole CLK periods laid out from the measured revolution, and the
32 configuration buffers after the bridges are inverters with the complement from the co-simulation, 64
devices fewer.

A count one short at ff_cold
----------------------------

In the CI run of commit d76f7ce, ff_cold mismatch sample 1 published COUNT 40 for 41 ring cycles, in a race
(configuration 0xcf827c66) whose low tap phase narrows. Every other race of that run and of the earlier
runs counted exactly. The same race was run again with
``signoff sim signoff/auroraring.toml sample --corner ff_cold --samples 2 -j 2`` and gave the same COUNT.
The last low phases at the tap node were 288.9, 263.5 and 227.8 ps wide, and the one after them was a runt.
It fell only to 0.543 V, 117 mV below VDD/2, for 64.8 ps, and the next ring node moved 0.18 V and never
crossed. The runt is a ring cycle by the reading of the architecture, but the tap buffer never switched.

The runt bench (``make runt``, ``benches/runt.py``) drives the tap buffer and counter with that waveform
at nominal devices, scales the depth of the last pulse and bisects where the count changes. The inverted
waveform gives a narrowing high phase. A runt is counted only once it passes VDD/2 by the figures below, so
no tap buffer of this form counts a runt that barely crosses VDD/2. Its width at VDD/2 goes to zero with its
depth, and an inverter that sees only a small overdrive for a few tens of picoseconds does not switch.

==================================================  ==========  ===========  ==========  ===========
Tap buffer (n/p widths in um, four stages)          ff_cold     ff_cold      ss_cold     ss_cold
                                                    low phase   high phase   low phase   high phase
==================================================  ==========  ===========  ==========  ===========
0.5/0.7, 0.8/1.1, 1.3/1.8, 2.0/2.8 (the design)     258 mV      231 mV       320 mV      298 mV
0.5/0.7, 0.3/0.42, 1.3/1.8, 2.0/2.8                 204 mV      204 mV       276 mV      276 mV
0.3/0.42, 0.3/0.42, 0.8/1.1, 2.0/2.8                231 mV      231 mV       298 mV      298 mV
==================================================  ==========  ===========  ==========  ===========

The design's buffer needs 283 mV and 259 mV at tt. The best attempt gains about 50 mV, and it leaves the
0.543 V runt uncounted. It also makes the third stage slower for full pulses, where ``make pulse`` has only
2 ps of margin at ss_hot, so the buffer is unchanged. A runt's depth changes by about 0.6 V from one
element to the next as the pulse dies, so a band of about 0.25 V is about 0.4 of an element. With the
collapse equally likely at each of the 18 elements, about 2% of races end with a runt that the reading
counts and the buffer does not. Of the races recorded in these notes and the design review, this one did,
in the CI run and again in its repeat. count_exact stays in
signoff/pending for this reason, with this race.

Wide-line spacing and shielding
-------------------------------

The project's wide-line spacing measurement (``layout/rules.py``) first found no error between two wide
Metal3 lines drawn 0.2 um apart. The wide lines are derived from the metal itself, so their edges coincide
with metal edges, and with shielding on in ``Region.separation_check`` each line's own edge shields the
gap. Shielding is now off. Both lines of a wide pair then report the same gap, so the markers are merged
before they are counted, and ``test_two_wide_lines_count_once`` keeps the case.

Tie reach and the disc
----------------------

LU.b is measured by growing the substrate ties by an inscribed polygon that stands in for a 20 um disc. A
64-gon overstated a diagonal distance of 21.93 um as 21.96 um, so the disc now has 128 sides. It can
understate the reach by up to 6 nm at 20 um and never overstates it. Square sizing, the default of
``Region.sized`` on Manhattan shapes, would pass N+ up to 28 um away on a diagonal, and
``test_tie_reach_is_euclidean`` guards against it.

Worst distance search
---------------------

The worst LU.b distance is found by bisection on the disc radius. With every tie in every step, one far N+
box in an array of 2,000 flip-flops took 93 s. Each step now uses only the ties within reach of the
uncovered N+, and the same layout takes 6 s.

Drawn core
----------

The core is drawn by ``layout/auroraring_core.py`` as two rows of nine tiles, each stage tile 30.1 um by
9.05 um with its devices in one row. ``make core`` gives zero DRC errors, an LVS match and
injection_skew_core met at every corner (worst of 30 samples 1.81 ps at tt, 3.33 ps at ss_cold, 3.63 ps
at ss_hot, 0.96 ps at ff_cold and 1.01 ps at ff_hot). Three slips were found on the way. The START route
from the centre of the array was first drawn away from the riser, so LVS split start_buf into three nets.
The metal2 segment now runs from the riser to the centre, and the turned copy of the tile completes it to
NAND B. The bottom half of the row-end cell had no NWell where the ntap of the neighbouring stage tile
ends, which gave six NW.e errors, so a short NWell piece now continues the well. The NAND output via sat
on a stripe that ended 0.05 um short of the Via1 endcap (V1.c, V1.c1), and the stripe was extended by
0.2 um.

Ring nodes heavier than planned
-------------------------------

Each drawn ring node carries about 17.5 fF of wiring and coupling (19.7 fF at the tap and the dummy),
against the 1 fF of the plan. A node is the output track of one stage and the input track of the next,
about 43 um of metal2 at minimum pitch beside the select tracks and the neighbouring ring node. On stage
2's output, 3.4 fF is coupling to pick3, 2.1 fF each to n1 and n3 and 1.4 fF to cfg3, and only about 2 fF
goes to the rails. With the extracted core the race bench gives 379.7 MHz at tt, 221.1 MHz at ss_cold,
231.8 MHz at ss_hot, 594.5 MHz at ff_cold and 553.0 MHz at ff_hot
(``signoff sim signoff/auroraring.toml race``, nominal devices), against 485.2, 286.8, 301.4, 748.1 and
697.7 MHz on the schematic with the plan's loads. The ring stays above the 200 MHz that the stop rule
needs but below the 250 MHz budget at ss_cold and ss_hot. The core also takes 5,062 um2 against 2,000 um2.
A folded tile, two inverters over two with the decoder beside them, would roughly halve the track lengths
and the width of the array.

Planted layout fault
--------------------

A START route B drawn longer does not move the skew in this extraction, which is capacitance only. Both
routes belong to one node without resistance, so extra wire on either delays both launches alike. The
planted layout fault is therefore an LVS slip, the missing lower via of the ring turn
(``tests/cases/ring_turn_via.patch``), which opens the ring at both row ends.

Retention run with the drawn loads
----------------------------------

With the ring nodes of the pulse bench at the extracted 17.5 fF, its retention run counted wrong in all
four stops at ss_hot. Its five 500 ps pulses every 1.2 ns came through stages of about 300 ps too narrow to
count, so the count was short before the first stop. The retention run now sends 1 ns pulses every 2 ns,
and ``signoff sim signoff/auroraring.toml pulse --corner ss_hot,ff_cold,ss_cold`` gives no hold errors at
the three corners.

Settling run on the extracted core
----------------------------------

The first CI run with the core's layout key (commit af6dd99) failed every sample. The settling run drives
the counter through the tap buffer alone, and it took the buffer's subcircuit from the netlist that
signoff writes. The extracted core is flat and defines no tap buffer, so ngspice stopped on an unknown
subcircuit. The settling run now includes cells/auroraring_tapbuf.spice itself. The characterisation races
of that run were read afterwards, and gave revolutions of 2.667 ns at tt, 4.570 ns at ss_cold, 4.366 ns at
ss_hot, 1.698 ns at ff_cold and 1.816 ns at ff_hot (sample 1, sample 2 at ff_hot), within 2% of the
estimates that lay out the register writes.

Injection skew on the extracted core
------------------------------------

In the same CI run the skew bench of the whole circuit gave 5.149 ps at ss_cold mismatch sample 14, against
the 5 ps limit, and 4.78 ps at ss_hot on the same sample. Every other sample stayed within 3.80 ps, and the
schematic with the plan's loads gave 3.83 ps worst. The core alone (``make core``) gives 3.33 ps worst at
ss_cold, on its own 30 draws, because its netlist and so its draws differ.

The NAND pull-downs were first widened from four 1.55 um fingers to four 2.4 um fingers (6.2 um to 9.6 um a
device, the full height of the nmos band). The whole circuit then gave 3.69 ps worst at ss_cold, but the
core alone gave 5.61 ps at ss_cold sample 5, and on the schematic the spread at ss_cold did not move
(sigma of the skew 1.00 ps before and 1.07 ps after, same draws). The wider START devices load the START
buffer, so the START edge at the NANDs became slower and each millivolt of threshold mismatch cost more
time. Runs with the kit's mismatch switched off device by device (``mm_ok=0``, schematic, ss_cold, 30
samples, not kept) put almost the whole skew in the injector: 0.14 ps sigma with the injector exact, and
0.94 ps from the two START devices of the NANDs alone, against 0.25 ps from the two ring-input devices.
The START buffer is now twice as wide in its first stage (1.2/1.8 um) and its second stage fills the
bands (4.8/6.0 um in two fingers). On the schematic at ss_cold the sigma fell from 1.07 ps to 0.80 ps on
the same draws and the launch came 35 ps sooner. With both changes drawn, ``signoff sim
signoff/auroraring.toml skew --samples 30`` at every corner gives 2.83 ps worst (ss_hot, sample 6), and the
ring frequency of the race bench moved by less than 0.5%.

A second runt, at ss_hot
------------------------

In the CI run of commit d56ebd6 on the extracted core, ss_hot mismatch sample 2 published COUNT 41 for 42
ring cycles, in a race (configuration 0x651605e5) whose low tap phase narrows. Its last low phase at the tap
was a runt that fell to 0.441 V, 99 mV below VDD/2, and the next ring node never crossed. This is the runt
of the ff_cold case, inside the band that the tap buffer does not count. The other 19 races of the run counted
exactly.

Planted circuit fault
---------------------

A slip in the schematic alone fails LVS before any bench runs, so the planted circuit fault
(``tests/cases/weak_nand_b.patch``) is drawn into both views. NAND B is placed from a second copy of the
NAND tile with 0.6 um pull-down fingers, and its two pull-down devices in the injector schematic are sized
to match. LVS passes, and ``signoff sim signoff/core.toml skew --samples 2`` gave 48.4 ps to 48.6 ps at tt
and 62.8 ps to 63.0 ps at ss_cold. It is a [[fault]] of signoff/core.toml that must fail
injection_skew_core.

Integration method
------------------

The first 40 ns of the check run of tt sample 1 from the CI run of commit d56ebd6 were run again with other
settings (one race, configuration 0xb828b4cd). With gear, reltol 1e-5 and a 5 ps maximum step the high tap
phase grew by 5.4 ps to 5.8 ps a revolution from the second revolution on, and the trapezoidal method with
the same settings agreed within 0.1 ps. The settings of every run so far, gear with reltol 1e-4 and a 50 ps
maximum step, gave -0.3 ps to 2.6 ps, so the numerical damping of gear took most of Delta away. The
trapezoidal method with reltol 1e-4 and a 50 ps maximum step gave 5.2 ps to 6.1 ps and took 128 s of CPU,
against 172 s with gear. Gear with reltol 1e-3 took 83 s and gave 3.6 ps to 8.5 ps. The revolution was
2.649 ns with gear, 2.642 ns with the trapezoidal method and 2.635 ns in the reference runs.

Every simulation of signoff/auroraring.toml and signoff/core.toml now uses the trapezoidal method with
reltol 1e-4. The race, skew, current, pulse and saturate benches ran at every corner with it and no run
stopped, the ring frequency moved by 0.3% or less and the supply current at tt by 1%. The earlier figures of
the sample bench (race lengths and checks) were taken with gear and carry its error in Delta.


CI time on the extracted core
-----------------------------

The CI run of commit d56ebd6 took 81 minutes and 600 minutes of CPU on 8 cores, against the 45 minute aim,
and the spec check alone took 80 minutes. The ten sample runs took 2,544 s to 3,732 s of CPU each, 540
minutes in all, so the sample bench is 90% of the CPU of CI and above its own budget of 30 minutes a
sample. A whole-circuit time point costs about 90 ms, because every one of about 2,200 PSP103 devices is
evaluated at every Newton iteration (3.9 iterations a point). The extracted core holds 1,202 devices
against 768 in its schematic, because each finger of a header or footer is a device of its own. Racing
takes about 68 time points a nanosecond at tt, and the time before START and between races about 40.

Three changes were tried. A looser reltol (1e-3) halved the CPU of a run but moved Delta by several
picoseconds a revolution (see the integration method), so it was not kept. The trapezoidal method, kept
for its accuracy, cut the CPU of a sample by about a third: ``signoff sim signoff/auroraring.toml sample
--corner tt,ss_hot --samples 2`` took 2,490 s at tt sample 1 and 2,355 s and 2,323 s at ss_hot, against
3,141 s, 3,732 s and 3,354 s in the CI run of d56ebd6. The two sign-off configurations now run side by
side in CI, so the short core runs fill the cores that the sample runs leave idle. Two further cuts were
weighed and not made: fewer fingers in the headers and footers do not fit the 3 um and 2.4 um diffusion
bands of the tile, and a check of fewer revolutions makes the checks less exact and the re-aims more
frequent.

The CI run of commit a994ea3, with both changes, took 71.5 minutes and 535 minutes of CPU. Its ten sample
runs took 2,269 s to 3,259 s of CPU each, 446 minutes in all, because twenty ngspice runs shared the eight
cores in the final races and each took longer than alone. CI stays over the 45 minute aim. A folded stage
tile would shorten the ring nodes, and a characterisation that sees the inverter selected in the next stage
would spare the second check run, which every sample of that run needed.

A third runt, at tt
-------------------

With the trapezoidal method the races change, and ``signoff sim signoff/auroraring.toml sample --corner
tt,ss_hot --samples 2`` gave COUNT 37 for 38 ring cycles at tt mismatch sample 2 (configuration
0x664c8904, low tap phase narrowing). The tap node crossed VDD/2 for 193 ps at the end of the race, and
ring node n5 crossed twice fewer times than n4, so the pulse died at the tap as in the two earlier cases.
The other seven races of that run counted exactly, and the CI run of commit a994ea3 gave the same races.
count_exact_typical and count_exact stand in signoff/pending with this race.

Folded stage tile
-----------------

The core is redrawn by ``layout/auroraring_core.py`` as two rows of nine tiles, 17.95 um by 14.7 um a
stage tile, the injector tile 9.75 um wide and a row-end cell of 4.55 um at each end: 162.45 um by
29.4 um, 4,776 um2 against the budget of 4,800 um2 (5,062 um2 before). Each stage tile holds two
power-gated inverters in its lower half and two in its upper half, the mirror image about the VDD rail
in the middle of the tile. In each half the two inverters stand at the tile's input edge, their gates
joined by a poly bar in the gap between the n and p bands and contacted at the edge, and the two
transmission gates stand at the output edge, with horizontal fingers on one shared output row in each
diffusion. The output rows meet in a strap at the output edge, which carries on through the gap to the
input bar of the next tile, 0.6 um away, and through the VDD rail on metal2 to the other half. Between
inverters and gates lie the headers, the footers and the select decoder. Each inverter output reaches its
gate on a metal3 line, the two lines of a half 1.15 um apart.

The configuration bits come down from the outer edge on metal4, over those lines, to the decoder, and
every select reaches the gates from the decoder's side, so no select or configuration line runs beside
a ring node. The array keeps its point symmetry (element i is the image of element i+9, the tap at the
top right against the dummy at the bottom left). The START buffer sits in the upper half of NAND A's tile
and drives a metal2 bar on the centre line, from which the two NAND tiles, one the other turned, run
their own START routes. The buffer's riser down to the bar is drawn in the NAND tile, so NAND B carries
an unused copy of it and both NAND outputs see the same wiring.

The row-end cell turns the ring on a metal3 line from the last output of one row to both inputs of the
first tile of the other row, and holds the tap buffer, drawn from the table of widths ``TAP_BUFFER`` in
the script (the widths of the tap buffer's schematic). Its first stage takes the ring node in the gap,
like a ring stage, and its other stages sit in the bands with their inputs on metal3. Each stage takes as
few vertical fingers as its band allows. The turned copy at the left end is the dummy, with the
counter's clock gates drawn beside it as its load. Metal3 straps in the row-end cells join the three
VSS rails and the two VDD rails.

Fingers and devices of the extraction
-------------------------------------

Headers and footers are drawn as stacks of horizontal fingers: two fingers of 6 um a header and two of
4.8 um a footer, the two of a half sharing their supply rows. In bands of 3.0 um and 2.7 um a vertical
finger could not be longer than the band, which gave four fingers each in the first layout. The
extraction, one device a finger, now holds 952 devices against 1,202 (56 a stage against 72; the
schematic has 48). The stage schematic gives headers and footers ``ng=2`` and the junction areas of the
drawn tile.

Ring node wiring of the folded tile
-----------------------------------

The row ring_node_wiring of signoff/core.toml reads every capacitor of the extracted netlist
(``python3 -m auroraring.wiring``, product code with its tests in tests/test_wiring.py) and sums, for each
ring node, its capacitors to every other net, so that a capacitor between two ring nodes counts for both.
``signoff sim signoff/core.toml wiring`` gives:

=========================================  ==============  ===============
Ring node                                  First layout    Folded tile
=========================================  ==============  ===============
stage to stage (n1 to n3, n5 to n7, ...)   17.5 fF         3.20 fF
NAND outputs n0, n9                        9.7 fF, 9.6 fF  4.49 fF, 4.44 fF
NAND inputs n17, n8                        17.4 fF         4.69 fF, 4.70 fF
tap n4, dummy n13                          19.7 fF         4.86 fF, 4.89 fF
=========================================  ==============  ===============

The worst node is the dummy node n13 at 4.888 fF, against the limit of 5 fF of the row. Of a stage-to-stage
node, 1.7 fF sits on the input side (the poly bar, the gate fingers in the gap and their contact) and
1.5 fF on the output side (output rows, strap and the metal2 through the rail), mostly to the supplies.

Wiring at the capacitance corners
---------------------------------

The kit scales its parasitic capacitors with the corner: ``cparasitic`` in its capacitor models
multiplies by ``cap_cpara``, which the corner library of capacitors sets to 1.1 in ``cap_wcs`` and 0.9 in
``cap_bcs`` (IHP SG13G2 ngspice models, capacitor corners). The extracted core's capacitors are plain
elements, and signoff simulates them unscaled at every corner. The slow corners, which take cap wcs, are
therefore optimistic by a tenth of the delay that the wiring adds. The race bench runs a third race in
which each ring node carries a kit capacitor of (cap_cpara - 1) times its extracted wiring as read by the
wiring measurement, and prints it as ``f_zero_capscaled_mhz``, judged by no row. The other nodes of the
core (inverter outputs, rails, selects) are left unscaled in that figure.

=================  ========  =========  ========  =========  ========
race (MHz)         tt        ss_cold    ss_hot    ff_cold    ff_hot
=================  ========  =========  ========  =========  ========
f_zero_mhz         507.8     299.4      312.0     789.7      737.2
capscaled          507.8     296.8      309.4     796.4      743.3
=================  ========  =========  ========  =========  ========

The figures come from ``signoff sim signoff/auroraring.toml race --corner X -j 1``, one corner a run,
nominal devices.
