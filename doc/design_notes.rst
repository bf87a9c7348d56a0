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
4, folded tile, extracted core                         507.8   299.4    312.0   789.7    737.2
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

The architecture expected 35 to 50 time constants at ss_cold, which holds at tt only. The figure above is
the rate at which the first rank is still unresolved when the second rank captures it. The chain fails
only when the second rank is then left unresolved too at the controller's next rising edge, another half
period against a flop of the same kind, so the two resolve times add to 4.03 ns (15.1 tau) at ss_cold. The
bench prints this as ``mtbf_chain_s``: 3.3 s of continuous racing at ss_cold (the same command at
ss_cold). The inverter that clocks the second rank moves 116 ps from the second resolve time to the first
and leaves the sum unchanged.

A metastable read can only occur while a COUNT bit moves, that is while the ring runs or the counter
settles after the last edge, so a failure corrupts one read of a running counter. To cut a race short,
that wrong read would have to equal the two reads around it, which a running counter repeats only when a
read taken during a ripple already equals the one before, itself a rare case. The published count comes
from three equal reads of the stopped counter, which no longer moves and cannot be read metastable, so a
read left wrong while the counter settles stands where a read of a rippling count stands in any race. A third rank or a flop with a shorter time
constant at ss_cold would cost one CLK period of overhead or a cell outside the architecture, and is not
needed for that reason.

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

Reading of a ring cycle
-----------------------

A ring cycle is a rising crossing of VDD/2 at the tap node (n4) after START that ring node n5, the output of
stage 5, answers with a falling crossing of its own. ``waveform.cycles`` matches the crossings of n5 in order
with the tap's crossings of the other direction. A tap crossing is answered by the next crossing of n5 if that
comes before the tap crosses the same way again. A runt at the tap that stage 5 does not answer is therefore no
cycle, and after a dip that stage 5 ignored, the return rise of the tap is no cycle either. The earlier reading
took every rising crossing at the tap, and it counted the three runts below that the ring never carried.

Only the last pulse of a race can be a runt, so the reading fails on a second unanswered pulse or on an
unanswered pulse followed by answered ones. Only the last pulse can be narrower than an element delay, so an
answer that comes after the tap has crossed back fails anywhere else. A crossing of n5 in the same direction
as the tap also fails. Together these refuse the two nodes given in the wrong order, a node before the tap,
the node after next and a flat or missing node (``tests/test_waveform.py``). The sample bench passes n5 with
the tap.

Runt thresholds of stage 5 and the tap buffer
---------------------------------------------

The tap node drives two first stages, the selected inverter of stage 5 and the first stage of the tap buffer.
A runt at the tap is counted correctly only if the counter counts it exactly when stage 5 answers it. The runt
threshold of each is the depth of a runt at the tap, past VDD/2, at which stage 5's output crosses VDD/2 or the
counter counts. The runt bench (``make runt``, ``benches/runt.py``) makes the runts with a real ring stage. A
30 ps edge through a 0.5/2 um rppd resistor drives an sg13g2_buf_1 into stage 3, and stage 4 drives the tap
node, which carries stage 5, the tap buffer and the counter. Stage 5 drives stage 6, whose output carries
15 fF for the input of stage 7. Every ring node from n2 to n6 carries the same wiring, 5 fF by default
(``--wire``). Each count bit carries 3.6 fF for the synchronizer's D input and its wire. A narrower pulse at
the source gives a shallower runt at the tap, so the source width is bisected, once for stage 5 and once for
the counter, until the depth is bracketed within 2 mV. A high runt at the tap is a narrowing high phase and a
dip is a narrowing low phase.

The first tap buffer counted runts far shallower than those that stage 5 answers, most of all in the low
phase, where the power-gated inverter needs a dip 0.33 V to 0.38 V below VDD/2. Its first stage was fast
against its load and its input threshold sat near VDD/2, while stage 5 is slow against a ring node and its
pull-up passes a header and a transmission gate. With the reading above this buffer would publish one
count too many for a runt inside the band. The first stage was resized with the later stages kept, at 5 fF
of wiring. The gap is the counter's threshold less stage 5's, in mV, high phase / low phase.

=============================================  ===========  ===========  ===========  ===========  ===========
First stage n/p (um)                           tt           ss_cold      ss_hot       ff_cold      ff_hot
=============================================  ===========  ===========  ===========  ===========  ===========
1, 0.5/0.7, the earlier buffer                 -31 / -133   -9 / -86     -26 / -118   -42 / -138   -45 / -142
2, 0.5/0.3, tt alone                           -53 / +22
3, 0.3/0.3, adopted                            0 / +2       +21 / +27    +9 / +3      -12 / +2     -25 / -13
=============================================  ===========  ===========  ===========  ===========  ===========

Attempt 2 was bisected for the counter alone and set against stage 5's thresholds from attempt 1. A narrower
PMOS lowers the input threshold, which raises the low-phase threshold and lowers the high-phase one, and
smaller devices into the same second stage raise both. The adopted stage (0.3/0.3 um, then
0.8/1.1, 1.3/1.8 and 2.0/2.8 um) gives these thresholds with ``make runt``, nominal devices, trapezoidal
method, reltol 1e-4 and a 5 ps maximum step. Its input puts 0.6 um of gate on n4 and on the dummy's n13,
where the earlier one put 1.2 um.

=======  =====  ============  ============  ========  =======
Corner   Phase  Stage 5 (mV)  Counter (mV)  Gap (mV)  CPU (s)
=======  =====  ============  ============  ========  =======
tt       high   220.3         220.3         0.0       87
tt       low    362.7         364.2         +1.5      98
ss_cold  high   252.2         273.5         +21.3     147
ss_cold  low    363.6         390.3         +26.7     155
ss_hot   high   210.7         219.7         +9.1      116
ss_hot   low    338.0         340.6         +2.7      114
ff_cold  high   239.6         227.3         -12.3     92
ff_cold  low    376.5         378.8         +2.4      71
ff_hot   high   218.5         193.9         -24.6     122
ff_hot   low    347.2         333.9         -13.4     92
=======  =====  ============  ============  ========  =======

The worst gap is 26.7 mV at ss_cold, within the 40 mV budget. At tt both thresholds fall between the same
two runs, so their gap is within the 2 mV resolution. The gap follows the corner, slow and cold above and fast
and hot below, which no ratio of one inverter removes.

The match holds for the wiring it was sized at. With the first layout's 17.5 fF on every ring node
(``python3 benches/runt.py tt ss_cold ss_hot ff_cold ff_hot --wire 17.5e-15``) stage 5's thresholds move by
less than 5 mV, but the runt at the tap is slower, the buffer counts it 30 mV to 60 mV shallower, and the
gap reaches -57.7 mV at ff_hot, over the budget. With the extracted wiring of the folded core, 3.2 fF on a
ring node and 4.85 fF on the tap node (``make runt``, now the bench's defaults), the tap buffer drawn at these
widths gives:

=======  =====  ============  ============  ========  =======
Corner   Phase  Stage 5 (mV)  Counter (mV)  Gap (mV)  CPU (s)
=======  =====  ============  ============  ========  =======
tt       high   222.5         220.7         -1.8      100
tt       low    367.7         363.3         -4.3      103
ss_cold  high   254.3         273.6         +19.3     132
ss_cold  low    368.8         390.5         +21.7     140
ss_hot   high   213.0         219.8         +6.8      130
ss_hot   low    342.7         340.1         -2.6      124
ff_cold  high   242.4         226.9         -15.5     87
ff_cold  low    380.0         376.4         -3.5      77
ff_hot   high   219.2         192.6         -26.6     118
ff_hot   low    348.9         330.7         -18.2     90
=======  =====  ============  ============  ========  =======

The worst gap is 26.6 mV at ff_hot, within the 40 mV budget.

The slower first stage costs pulse width. ``make pulse`` now counts phases down to 433.5 ps high and 461.7 ps
low at ss_hot against a budget of 466.6 ps (396.6 ps and 388.9 ps with the earlier buffer), and 150.3 ps and
171.2 ps at ff_cold against 175.4 ps, with no pulse that stage 5 passed and the counter missed. The margin is
about 1%. The pulse bench's retention run gives no hold errors at every corner and the saturate bench no
failed checks (``signoff sim signoff/auroraring.toml pulse`` and ``saturate``, one corner at a time). The
sample bench and the other whole-circuit benches were not run with the new buffer.

With the folded core's loads (3.2 fF on a ring node, 4.9 fF on the tap node) and this buffer, ``make pulse``
gives at ss_hot an element delay of 242.9 ps and a budget of 373.7 ps, and counts phases down to 357.1 ps high
and 377.0 ps low, so the low phase misses the budget by 3.3 ps (0.9%). In the low phase the counter counted
exactly the pulses that stage 5 passed at every width of the sweep. In the high phase one width of the
bisection (a 352 ps phase at the tap) lay between the two thresholds, where stage 5 passed five pulses and
the counter counted four. That is the residual band of the runt bench at ss_hot (+6.8 mV, the counter
needing the deeper pulse), which a bisection finds whenever the counter's threshold lies above stage 5's.
At ff_cold the budget is 145.0 ps, the phases counted are 130.9 ps high and 145.0 ps low, and no width lay
between the thresholds (``make pulse``, nominal devices).

Races at risk from the residual gap
-----------------------------------

A runt's depth at the tap changes by roughly 0.6 V from one element to the next as the pulse dies, so a band
of width w holds about w / 0.6 V of an element, and the collapse lands at one of 18 elements. One phase narrows
in a race, so one band applies. The worst band, 26.7 mV at ss_cold in the low phase, is 0.045 of an element
and puts about 0.25% of the races at that corner at risk of a count one short. At tt the band is within 2 mV,
below 0.02%. The earlier buffer's band of up to 142 mV would have put about 1.3% of the races at risk of a
count one too many under the new reading.

In the recorded CI runs about 60 final races were run, and 3 ended in a runt at the tap, about the one race
in 18 expected for a collapse at element 4. All three were dips of 99 mV to 210 mV below VDD/2, far short of
stage 5's low-phase threshold of 338 mV to 377 mV, and none was answered by stage 5.

The three recorded runts under the new reading
----------------------------------------------

The waveforms of the three races were not kept, and the races were not run again. In each of them stage 5
did not answer the last dip at the tap, so the return rise of the tap is no cycle and the reading gives one
cycle fewer than the count of bare rising crossings that was recorded:

==============  =============  =============  =====================  ===============
Corner, sample  Configuration  Earlier count  Under the new reading  COUNT published
==============  =============  =============  =====================  ===============
ff_cold, 1      0xcf827c66     41             40                     40
ss_hot, 2       0x651605e5     42             41                     41
tt, 2           0x664c8904     38             37                     37
==============  =============  =============  =====================  ===============

So each of the three reads as the count that COUNT published. The buffer that published them was the earlier
one, which did not count these dips either.

Runt bench stopped at ff_cold
-----------------------------

The first full run of the new runt bench stopped at ff_cold. Each run ends ten element delays after the pulse,
which at ff_cold is 0.8 ns, and the bench's own check asked for 1 ns of waveform after the pulse. The check now
asks for 0.5 ns, and whether the ring nodes have come back to rest is checked on its own.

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

Gate input lines side by side
-----------------------------

The first extraction of a single stage tile (a scratch configuration of the tile alone) gave 6.4 fF on an
inverter output node, 4.1 fF of it coupling to the other inverter output of the same half: both lines ran
14 um on metal2 at minimum space in the gap, and the two drain stripes ran 6 um side by side 0.3 um
apart. An inverter output sits on the ring path, so its load slows the stage about as a ring node's
does. The lines now run on metal3, 1.15 um apart, the second inverter's diffusion is turned so that its
drain lies at the far side, and the configuration bits moved to metal4 to leave metal3 free. The
inverter outputs carry 3.2 fF to 3.6 fF, 0.9 fF of it mutual. The first cut of the transmission gates
also ran their input rows full length beside the output row, 1.5 fF of coupling on each ring node. Their
contacts now sit only at the jogs of the input lines and near the output strap.

Ring nodes of the injector and the row ends over 5 fF
-----------------------------------------------------

The first extraction of the folded core gave 6.3 fF and 6.0 fF on the NAND outputs n0 and n9 and 5.9 fF
and 6.0 fF on the turning nodes n4 and n13. The NAND's output row and its middle-node row ran 7 um side
by side on metal2 0.6 um apart, and its output and middle-node stripes ran the full finger height beside
each other (1.9 fF of coupling). The rows are now 1.8 um apart and each stripe is contacted only near its
row. On the turning node, the first tap buffer stage took its input through a 6 um gate finger and a
metal3 riser, and its poly sat under the riser of the third stage (1.0 fF of coupling to the buffer's
inner nodes). The first stage now takes the node in the gap through a short bar, as a ring stage does,
and the turn runs on metal3 in place of metal2. n4 and n13 came down to 4.86 fF and 4.89 fF.

The START buffer sits above NAND A only, and its riser to the centre line first loaded n0 by 0.2 fF more
than n9 and n17 by 0.1 fF more than n8. The riser is now part of the NAND tile, so NAND B carries an unused
copy, and a shorter strap on the upper half of the NAND output keeps it away from the buffer. n0 and n9
differ by 0.05 fF.

Layout slips of the folded core
-------------------------------

The first full run of DRC and LVS found four slips. The START risers of the two NAND tiles met on the centre
line with their via2s 0.15 um apart, which merged into vias of the wrong size (V2.a); the vias now sit
0.25 um above and below the line, on a metal2 bar that crosses it. The stub from the NAND's precharge node
to its riser was drawn as a track, which stretches short tracks to a minimum length, and it ran into the
output strap's metal2: LVS found the middle node joined to the output and two p devices missing. It is a
plain rectangle now and the NAND tile is 0.2 um wider. The substrate ties at the outer edges of the array
had their diffusion on the edge of their implant (pSD.c1); the outer ties now start 0.03 um inside. The
supply stripes of the tap buffer covered only part of their contacts (Cnt.h). No error remained:
``signoff run signoff/core.toml --only drc,lvs`` gives 0 DRC errors and an LVS match.

Wiring row
----------

The first version of the wiring measurement printed its figures with the bench's name in front, which
signoff does not read as the figure, and ran at every corner without reading the corner's header, which
signoff refuses as a figure that is not the circuit's. It now prints ``ring_node_max_ff``,
``tap_node_ff`` and ``dummy_node_ff``, and its bench says that no corner bears on it; signoff still
gives it the extracted netlist at each corner.

Figures of the folded core
--------------------------

Every figure below is on the extracted folded core. Race and skew runs are single-threaded ngspice runs
through ``signoff sim``, one corner a command; mismatch samples are signoff's seeds 1 and 2 (1 to 30 for
the skew).

========================================  ======================================================  ===========================================================
Figure                                    Result                                                  Command
========================================  ======================================================  ===========================================================
Ring frequency, all-zero, nominal         507.8 (tt), 299.4 (ss_cold), 312.0 (ss_hot), 789.7      ``signoff sim signoff/auroraring.toml race --corner X -j 1``
                                          (ff_cold), 737.2 MHz (ff_hot)
Ring frequency, tuned stand-in            506.8 to 513.8 (tt), 300.1 to 303.8 (ss_cold), 312.0    same runs, samples 1 and 2
                                          to 315.9 MHz (ss_hot)
Ring frequency, wiring scaled by the kit  296.8 (ss_cold), 309.4 MHz (ss_hot)                     same runs, ``f_zero_capscaled_mhz``
Ring at fast devices, 120 C, 1.08 V       517.0 MHz, tuned 515.1 to 523.3 MHz                     ``signoff sim benches/design.toml race --corner ff_hot --at vdd=1.08 -j 1``
Injection skew, core alone, worst of 30   1.33 (tt), 3.34 (ss_cold), 2.27 (ss_hot), 0.80          ``signoff sim signoff/core.toml skew --corner X --samples 30 -j 1``
                                          (ff_cold), 0.71 ps (ff_hot)
Injection skew, whole bench, worst of 30  1.51 (tt), 3.12 (ss_cold), 2.51 (ss_hot), 0.94          ``signoff sim signoff/auroraring.toml skew --corner X --samples 30 -j 1``
                                          (ff_cold), 0.77 ps (ff_hot)
Element sigma(t_f - t_r), ss_cold         2.98 ps (sample 1), 4.32 ps (sample 2)                  four races of the core alone, below
Worst ring node wiring                    4.888 fF (n13)                                          ``signoff sim signoff/core.toml wiring``
Core area                                 4,776 um2 (162.45 um by 29.4 um)                        ``make gds``
DRC, LVS                                  0 errors, match                                         ``signoff run signoff/core.toml --only drc,lvs``
LU.b and wide-line spacing                0 violations                                            ``make rules``
========================================  ======================================================  ===========================================================

The race at tt took 2.6 min of CPU a run and about 3.5 min at the slow corners (three transients, three
runs a corner). The tt figure is the fourth attempt at the 500 MHz row and the first to meet it. Against
attempt 3, which ran the schematic with 1 fF on each ring node, the extracted ring nodes carry 3.2 fF
and the devices carry the junctions of the drawn tile; no run separated which of the differences gives
the 4.7%. The slow corners stay out of reach, as the floor of a 4:1 transmission-gate stage predicts, but
above the 260 MHz budget and the 245 MHz that the throughput needs at ss_cold.

The element sigma was measured on the extracted core alone, without the counter, all-zero configuration
and every stage on inverter j in turn (j = 0 to 3), two revolutions of both edges, with the pooling of the
sample bench. That netlist draws its mismatch in another order than the whole circuit, so the figure is a
check of the budget, not the sample bench's own figure, which was not rerun here.

The ring node loads of the pulse and saturation benches are now those of the extracted folded core
(3.2 fF a node, 4.9 fF on the tap node), and the stage bench's ring nodes take 3.2 fF. With them,
``signoff sim signoff/auroraring.toml pulse`` gives no hold error and ``signoff sim signoff/auroraring.toml
saturate`` no failed check at any of the five corners. The stage bench (``make stage``) was not rerun.

Planted faults of the folded core
---------------------------------

Both faults of signoff/core.toml were remade for the new script. ring_turn_via leaves out the upper via
stack of the ring turn at each row end, which opens the ring between stages 4 and 5 and between stages 12
and 13; on a copy of the project with the patch applied, ``signoff run signoff/core.toml --only drc,lvs``
passes DRC and fails LVS. weak_nand_b draws NAND B from a second copy of the NAND tile with 0.6 um
pull-down fingers and sizes its schematic to match; on a copy, DRC and LVS pass and ``signoff sim
signoff/core.toml skew --corner tt,ss_cold --samples 2`` gives 40.9 ps to 41.2 ps at tt and 64.6 ps to
65.4 ps at ss_cold, so injection_skew_core fails.

``make core`` on the folded core (``signoff run signoff/core.toml -j 2``) ends in SIGNOFF PASS: DRC 0
errors, LVS match, injection_skew_core 3.34 ps worst of 150 runs (ss_cold sample 24), ring_node_wiring
4.888 fF, ring_turn_via caught by LVS and weak_nand_b caught by injection_skew_core (72.4 ps at ss_hot
sample 4). The run took 18.7 minutes and 24.4 minutes of CPU.

Schematic slower than the extracted core
----------------------------------------

On the folded core the schematic runs slower than the extraction: the race bench gives 469.4 MHz at tt
on the schematic (``signoff sim signoff/auroraring.toml race --corner tt --schematic``, no wiring at all)
against 507.8 MHz extracted. The stage bench says the same (``make stage``: 140.3 ps at tt, 232.8 ps at
ss_cold and 227.6 ps at ss_hot, the mean of rise and fall, with 3.2 fF on its ring nodes and the drawn
tile's junctions; 134.4 ps at tt with 1 fF). The cause is the kit's low-voltage MOS model, whose
parameter ``pre_layout`` defaults to 1 in a schematic and lengthens the gate overlap (LOV) and shifts
DLQ as an allowance for the layout's parasitics (IHP SG13G2 ngspice models, low-voltage MOS
parameters). The extraction writes ``pre_layout=0`` on every device. In a scratch copy of the same runs
at tt, the schematic with ``pre_layout=0`` added to every device gave 607.7 MHz and the extracted core
with all its capacitors removed gave 603.0 MHz, within 0.8%. The allowance therefore costs the ring more
than the folded tile's real wiring does, and the schematic benches with the extracted wire loads on top of
it count the wiring twice. The benches keep the kit's default, so their figures remain pessimistic
estimates; the extracted core is the reference.

Element delays from the own and the previous stage's inverter
-------------------------------------------------------------

The first characterisation put every stage on one inverter in four races, so each element was only ever
driven by the inverter of the same index in the stage before it. The inverter selected in the previous stage
sets the slope of the edge that an element receives, and in the CI run of commit b36566f the predicted Delta
of the checked configurations missed the measured one by 10 ps rms (13 ps at ss_cold and ss_hot), which sent
every sample into a second check run.

The sample bench now writes the fall and the rise delay of element i as d_i(a) + p_i(c), with a the inverter
of the element's own stage and c that of the stage before it. Eight races fix the form: every stage on
inverter j, and stage k on inverter (j + k) mod 4, for j = 0 to 3. An element with a stage of its own and
one before it sees the pairs (j, j) and (j + 1, j), which join its four d and four p in one cycle, so every
sum d_i(a) + p_i(c) is determined and the eighth race is one redundant equation. Only the sums are measured,
so p_i averages zero over c. A NAND has no inverter of its own and depends on stage 16 (NAND A) or stage 8
(NAND B) through p alone, and stages 1 and 9 follow a NAND and have no p. The fit is a least-squares
solution per element and edge, and it fails when the races leave a sum undetermined. ``fit_element_delays``
returns the form as an ``ElementDelays`` table for any module that needs it.

The residual of the fit, which only the redundant race can show, was 0.19 ps to 0.22 ps rms in every run.
The bench prints the rms error of the predicted Delta against its four checked races as
``prediction_rms_ps``. The checks and the final races on the whole circuit gave the figures below (``signoff
sim signoff/auroraring.toml sample --corner tt --samples 2 -j 1 --out build/sample_tt``, and the same at
ss_cold, mismatch samples 1 and 2).

=======================================  ============  ============  ============  ============
Figure                                   tt 1          tt 2          ss_cold 1     ss_cold 2
=======================================  ============  ============  ============  ============
prediction_rms_ps (four checks)          1.40          1.77          3.21          5.55
worst check, predicted minus measured    +2.10 ps      -3.12 ps      -4.43 ps      -9.15 ps
element_sigma_ps                         3.18          3.85          5.42          6.03
final races, cycles                      36, 35        36, 38        42, 41        40, 42
their checks, cycles                     34.4, 34.8    36.5, 38.2    37.6, 40.9    35.7, 42.6
=======================================  ============  ============  ============  ============

The 3 ps aimed at is met at tt and missed at ss_cold. At ss_cold the prediction overestimated the magnitude
of Delta in seven of the eight checks. The measured Delta of a race at ss_cold drifts during the race
itself: the per-revolution Delta of configuration 0x19ce03e4 (sample 2) went from -28.8 ps to -21.9 ps over
its first four revolutions, against -33.2 ps predicted. A likely cause is that an element's delay depends on
how long its input node rested since its previous edge, which changes as the two tap phases part, while the
characterisation races keep both phases equal. This has not been confirmed by a run. Against the Delta that
the same early revolutions give on the whole circuit, the four final races at ss_cold were predicted within
0.2 ps to 1.6 ps. The rows judge the final races, and the checks only aim them.

Characterisation races that shared a run
-----------------------------------------

The first version of the new characterisation ran its eight races four to a run on the core deck, with the
configuration changed while START was low, and measured each element in the second revolution. At tt it
predicted the checks within 3.67 ps rms (sample 1) and 3.09 ps (sample 2). Two causes were found. A race
depends on the races before it in its run: configuration 0x664c8904 at tt sample 1, from the element delays
of its second revolution, gave a Delta of 15.1 ps after a race of the all-zero configuration of 3.3
revolutions, 16.6 ps after one of 5.5 revolutions and 16.5 ps as the first race of a run. The rails of the
inverters that the previous configuration used and this one idles still hold their charge, which is a likely
cause that no run has confirmed. And one revolution's element delays scatter by about 0.3 ps rms (up to 1
ps) with the time points of the run, so the Delta of single revolutions of one race varied by up to 5.5 ps
at tt. Every core run now holds one race, the first after the operating point as in a final run, and the
element delays are averaged over revolutions 2 and 3. On the same checks at tt this gave 2.16 ps and 1.70 ps
rms against 2.65 ps and 1.90 ps from the second revolution alone. Eight runs of 2.3 revolutions took 124 s
of CPU at tt, as the two runs of four races had, and the third revolution brings them to 164 s to 187 s.

Core deck with the whole circuit's draws
----------------------------------------

The characterisation and the checks run on a deck that holds the extracted core as its first instance, its
tap load (the four clock gates of the TSPC, as the dummy in the core sees them, and the 2 fF tap wire) and
PWL sources on START and CFG. The kit draws agauss per device in the order the netlist expands, so the top
level now places the core first, and the whole-circuit deck places the circuit before its clock and reset
drivers. In the expanded netlists of the two decks at tt sample 1 (``listing e``), all 1,202 devices of the
core had the same w, l, delvto and factuo. With the earlier top level, which placed the controller first,
none of the 1,202 matched. Every run of the bench shows the parameters of the core's first and last device
(``show``), and the bench fails unless every run of both kinds shows the same values. The deck texts are
still compared, now per deck kind: every core deck of a sample must equal the first but for its stop time
and its 33 stimulus sources, and every whole-circuit deck the first but for its stop time.

On the same draws, the element delays of one configuration on the two decks differed by 1.8 ps to 3.6 ps at
most (revolutions 2 and 3), and the early Delta of the races by 0.07 ps to 2.9 ps. In all eight final races
both NAND falls were faster on the core deck, by 0.3 ps to 3.6 ps, and at ss_cold the stage elements by 0.5
ps to 0.7 ps on average. The time points differ between the decks, because the co-simulation's events and
the rest of the circuit set them in the whole circuit (35 points a nanosecond while racing at ss_cold, 25 on
the core deck), and the numerical error of a race is of this size: the same core race with a 20 ps maximum
step moved the Delta of configuration 0x49f8bb9f at ss_cold from 31.6 ps to 34.3 ps and left its element
delays up to 3.3 ps from the whole circuit's. Driving CFG and START through the whole circuit's inverters
and buffer moved the Delta of configuration 0x092fa7ff from -28.9 ps to -29.4 ps, against -31.8 ps on the
whole circuit, and left the NAND falls where they were. The cause of the NAND offset was not found. Every
run keeps the trapezoidal method, reltol 1e-4, ``set xtrtol=7`` and a 50 ps maximum step, and the bench
prints them.

Sample bench CPU
----------------

Each figure below is the CPU of one sample run of the same commands, with at most three ngspice runs at once
and the other work of the machine beside them.

=======================================  ============  ============  ============  ============
Part (s of CPU)                          tt 1          tt 2          ss_cold 1     ss_cold 2
=======================================  ============  ============  ============  ============
settling run                             4.9           7.9           5.7           4.5
characterisation, eight core runs        187.4         164.1         179.2         158.7
checks, four core runs                   129.3         116.5         143.0         128.0
final races, whole circuit               912.2         1,060.7       1,350.7       1,200.4
total                                    1,233.8       1,349.2       1,678.6       1,491.6
=======================================  ============  ============  ============  ============

No sample needed a second check run or a second final race. A final race costs about 120 s before START and
after the collapse (about 590 points before START and 800 after, at 85 ms to 88 ms a point) and 10.7 s a
cycle at tt and 14.3 s a cycle at ss_cold. The final races are therefore aimed at 35 cycles: four picks
predicted at 36 cycles are checked, and the check nearest 35 within 34 to 45 cycles is raced. The collapse
gap that turns a check into cycles is 4.2 element delays (it was 4.5), from the first eight final races at
tt and ss_cold. With it, the final races at tt ran 0.5 cycles shorter to 1.6 cycles longer than their
checks, and at ss_cold 0.6 cycles shorter to 4.4 cycles longer. A final race that lands outside 30 to 100
cycles is raced once more with another configuration of its sign, and its COUNT still counts.

The four runs above took 5,754 s of CPU. Ten sample runs are estimated at about 13,300 s (222 CPU-minutes),
with ss_hot taken as ss_cold and the fast corners at about 1,100 s each from their shorter revolutions,
against 446 CPU-minutes in the CI run of commit a994ea3. A sample stays over the 20 minute budget at ss_cold
on the current extracted core, with 1,202 devices in the core and about 2,200 in the whole circuit.

Both samples side by side
-------------------------

The first sample run at tt used ``signoff sim ... -j 3``, which ran both mismatch samples at once, each with
up to three ngspice runs of its own. It was stopped, and the runs above used ``-j 1``.

Device parameters printed in columns
------------------------------------

One ngspice ``show`` command for two devices printed them side by side in columns, in the reverse of the
order given, and the bench read no parameters. Each device now has a ``show`` line of its own.

Check races too short for their phases
--------------------------------------

The check races were first laid out from the revolution measured in the characterisation, at 5.3
revolutions, where the revolution estimate had carried some margin. In a core run at tt the fifth high phase
then ended after START fell, and its check failed. A check race now lasts 5.5 revolutions.

A runt at tt sample 1
---------------------

In the run at tt sample 1 above, the race of configuration 0x2e2c19f3 (low tap phase narrowing) published
COUNT 35 against 36 rising crossings of VDD/2 at the tap node. Its last low phase was a runt that stayed
below VDD/2 for 169.8 ps, down to 0.414 V (186 mV below VDD/2), while ring node n5 rose only to 0.279 V. It
is the runt of count_exact_typical, which the reading of a ring cycle counts and the tap buffer does not.

Element jitter from .noise
--------------------------

ngspice's devices are silent in transient, so the model takes the jitter of an element from .noise
(``auroraring/noise.py``, run by the model bench). One stage of the schematic, on inverter 0 with the next
stage and the extracted stage-to-stage wiring (3.2 fF) as its load, is biased with its output at VDD/2. The
output noise voltage over the output impedance of an AC run gives the noise current that the stage puts into
its node, which is white above the flicker corner (its median between 1 GHz and 10 GHz is taken). A switching
edge integrates that current over the element delay, so sigma_t = sqrt(S_i t_d / 2) / I, with the delay and
the current into the node at VDD/2 from a transient of a copy of the chain. The first version took the noise
voltage at the switching point over the slew of the edge, 25 fs at tt, which is the kT/C noise of a node at
rest and leaves out the current that charges it during the edge. The adopted estimate gives 209 fs at tt
(0.14% of the element delay, inside the 0.13% to 0.18% of the design review's estimate) and 104 fs at
ss_cold, and 0.63 ps of gap jitter a revolution at ss_cold from sqrt(36) elements alike. The flicker corner
lies at 16 MHz to 100 MHz, and the flicker part is not counted. The estimate holds for the rising edge of one
inverter, and the NANDs are taken as stages.

Collapse fit with a runt
------------------------

The first model bench run at ss_cold on mismatch sample 1 stopped with a die whose collapse gap was negative.
The race's last low phase at the tap was a runt of 144 ps that ring node n5 never carried, and the gap,
half the last loss below the last phase, fell below zero. A last phase that the next node does not carry is
now left out of the fit, as the reading of a ring cycle leaves it out.

Samples of the tuned die taken during a search
----------------------------------------------

The first model bench kept the tuner running in automatic mode while it recorded 333,334 samples of the
accepted configuration for the NIST tests. Each block that failed sent the tuner searching, so the record mixed
the accepted configuration with rejected ones: a mean of 106.7 cycles and 7.9 Mb/s at ss_cold mismatch
sample 1, and a min-entropy inflated by the mixture. The record is now taken in manual mode on the accepted
configuration, and the bench prints how many of its blocks passed (989 of 1,302 at ss_cold sample 1).

Health-test cutoffs set for more entropy than the source has
------------------------------------------------------------

The health tests were first written with cutoffs for 1.2 bits a sample (18 repeats, 278 of 512), the
plan's estimate. The model gives 0.72 bits and 0.50 bits a sample at ss_cold on mismatch samples 1 and 2
(``signoff sim signoff/auroraring.toml model --corner ss_cold --samples 2``), so the repetition count test
would have failed most blocks there. The cutoffs were set from 0.50 bits (41 repeats, 410 of 512), and the
CI run of commit e577de9 then gave 0.41 bits and 0.57 bits, because the tuner landed on other
configurations (means of 71.2 and 73.7 cycles, where the spread of the count is smaller). The cutoffs now
follow from 0.40 bits: 51 repeats and 433 of 512 (``python3 -m auroraring.entropy cutoffs 0.40``). An attack
that pins the last 53 samples of a block still exceeds 51 repeats, and the logic bench catches it. The CI run
of commit 7d17273, with these cutoffs, gave 0.35 bits and 0.33 bits at tuned means of 77.0 and 71.9 cycles,
and all 1,302 blocks of each record passed. The figure moves with the configuration that the tuner lands on,
and it lies below the cutoffs' 0.40 bits. Cutoffs for 0.33 bits (62 repeats) would let the 53-sample lock
through, because at that entropy the repetition count test needs more samples than the attack spans. The
cutoffs are kept, and the gap stands in signoff/pending as health-test-cutoffs. A wider window, which raises
the spread of the count as n^1.5, is the way to more entropy a sample. The sample that reaches a cutoff now fails the block
that it closes; the first version flagged the failure only from the next sample on, so a pinned run that
ended with its block passed.

Setup path through the block sum
--------------------------------

The first flow run of the controller missed setup by 1.47 ns at the slow corner with the 5% derate. COUNT_SYNC
leaves the falling-edge synchronizer rank half a cycle late, and the tuner added it to the block sum through
the three-read comparison in the same cycle. The tuner now takes the sample that the sampler has registered,
and the sampler keeps the comparison of the two earlier reads in a flop, so COUNT_SYNC passes one comparator
before the START decision. A failed trial holds the next race back in the cycle after the sample, so no race
starts on a rejected configuration. The flow then closed with 0.023 ns of setup slack and 0.120 ns of hold
slack.

With the health tests' cutoffs set, the flow missed setup by 0.091 ns on the path from COUNT_SYNC through the
three-read comparison to the 32 enables of CFG, which loaded on the edge that lowered START. CFG now loads
while the sampler waits with START low: in its idle state, or for one extra edge after a race when a new
CFG_IN is pending in manual mode. The comparison of CFG with CFG_IN comes from registers, so the load enable
no longer depends on COUNT_SYNC. A configuration written during a race therefore costs one CLK period before
the next START, and the first race after ENABLE keeps its timing.

Keywords of SystemVerilog as names
----------------------------------

``reference``, ``matches``, ``before`` and ``latest`` are reserved in SystemVerilog or in Verilator's
parser, and names of that kind stopped Icarus or Verilator with a syntax error. They were renamed.

Model counts against the transistor races
-----------------------------------------

Each seeded model bench run races one configuration to collapse on the transistors. At ss_cold the
noiseless model ran 44 cycles where the transistors ran 42 (sample 1), and 43 where they ran 54 (sample 2),
because the Delta that the own and previous inverter form predicts misses the race's own by up to about
20% there, as the sample bench's checks show. The model's frequency agrees within 0.3% at every run. The
tuning and throughput rows judge the model, in which each die is tuned on its own Delta.

Characterisation laid out for the nominal ring
----------------------------------------------

Each characterisation race was laid out from a fixed revolution period a corner (the race bench's nominal
ring with 3% added), and a race that held fewer than three revolutions failed the bench. This was read in the
code when the circuit fault for the model rows was planned, and not met in a run: a ring 70% slower, as that
fault makes it, would have crashed the model bench, and a crash is no catch. A race that ends up short is now
run once more, laid out from the revolution that it measured with 5% added, and the races that start after
it take that layout too. Any other failure of a race still fails the bench. With the fault planted, the
runs at ss_cold on samples 1 and 2 ran three of their eight races a second time, the races that had started
before the first short one ended (``signoff run signoff/auroraring.toml --only faults -j 8``); on the
product's ring no race is run twice.

A circuit fault that the model follows
--------------------------------------

The model's parameters are measured on the same netlist as the transistor ring that it is compared with, so
a circuit fault moves both, and the frequency agreement cannot see it: with every stage's headers and footers
drawn an eighth of their width (tests/cases/narrow_stage_supply.patch), the ring ran 171 MHz at ss_cold and the
model agreed within 0.03% to 0.07%, and the tuner still tuned all 100 dies of each sample. The figure that
moves is the throughput, which is absolute: 6.11 Mb/s and 6.83 Mb/s on samples 1 and 2 against 10.89 and 11.53
on the product (``signoff sim signoff/auroraring.toml model --corner ss_cold --samples 2 -j 3`` on a patched
copy, and the same figures in ``signoff run signoff/auroraring.toml --only faults -j 8``). The fault is
planted against the throughput row, where it costs about 18 CPU-minutes of CI.
The element jitter from .noise rose from 105 fs to 268 fs under the fault and the min-entropy to 0.61 to 0.82
bits a sample, but a slower stage is no way to more entropy here: the tt ring, 509 MHz, has 1.8% to spare.

Tuned configuration from a stand-in to the tuner's pick
--------------------------------------------------------

The race bench ran its tuned race on a stand-in configuration. It is now a command bench around the same deck,
benches/race.sp, and races each mismatch sample in the configuration that the RTL tuner picked for the model
bench's own die of that sample at ss_cold: 0x088d8afb after 23 trials on sample 1 and 0x6487fb38 after 29 on
sample 2, committed in tests/cases/race_tuned.txt by ``make tuned``. The deck now places the core first, as the
model bench's decks do, so that the kit draws the same core mismatch for a sample number; the draws of the
core's first and last device are kept beside each pick, and the race bench fails unless its own draws equal
them. The draws are the same at every corner for a sample number. Each seeded model bench run prints
race_pick_differs, judged by the project's row race_tuned_pick, so a change that moves the tuner's pick fails
until ``make tuned`` is run again. On nominal devices the four inverters agree and no configuration reaches
the window, so the nominal tuned race runs the pick of sample 1 and says so. At tt the tuned ring ran
513.6 MHz and 513.7 MHz on samples 1 and 2 (``signoff sim signoff/auroraring.toml race --corner tt --samples 2``).

The first ``make tuned`` stopped after its simulation, because signoff sim exits with an error while the pick
row has no committed file to compare with, and the picks were never written. The target now goes on past the
simulation's verdict, and the picks script fails on its own when a run left no accepted configuration or no
draws in its logs.

Health-test cutoffs at the default window
-----------------------------------------

Three cutoffs have been tried (1.2, 0.50 and 0.40 bits a sample, in the entry on cutoffs set for more entropy
than the source has), and the gap between the cutoffs and the model's figure is out of reach at the default
window. The repetition count test fails a block at C = 1 + ceil(20 / H) equal samples for a false-alarm
probability of 2^-20, the largest that NIST SP 800-90B recommends. The logic bench's attack pins 53 samples,
so it is caught only while C is 53 or less, that is for cutoffs from 0.385 bits or more (``python3 -m
auroraring.entropy cutoffs 0.385`` gives 53 repeats and 437 of 512). The adaptive proportion test cannot make
up for it: 53 pinned samples in a window of 512 stay far below its cutoff of 433 to 449 unless the pinned
value is the common one. The model gives 0.33 to 0.72 bits a sample at ss_cold as the tuned mean moves within
the window, because the spread of the count grows as n^1.5 and depends on sigma_i / t_d alone (auroraring
architecture, Budgets). Sizing does not move sigma_i / t_d enough: the planted fault with headers and footers
an eighth of their width raised it by about 45%, at a ring 43% slower, and the tt ring has 1.8% to spare above
500 MHz. The best that stands is the cutoffs from 0.40 bits, which catch the lock and lie above the model's
least figure. A wider window is the way to more entropy a sample, at the cost of throughput, and is a mode for
later work.

CI over its CPU budget
----------------------

``.ci/run`` on a clean clone of commit 214a581 with an empty HOME passed in 53.6 minutes but took 364.7
CPU-minutes against the budget of 300 (272.5 for commit 7d17273). Its figures equal those of 7d17273 to the
last printed digit, so the runs did the same work, yet the ten sample runs took 218.4 CPU-minutes against 175
and the seven model bench runs 38.1 against about 32: the same work cost about 24% more CPU on the machine
that day. The race bench's nominal run at tt took 45 s of CPU at about 09:05 beside two other runs, and 62 s
at 10:25 alone on an idle machine, with the same deck. The planted fault narrow_stage_supply adds 20.4 CPU-minutes (its two model bench
runs at ss_cold, where the slower ring takes longer and three characterisation races run twice). At the
speed of the run of 7d17273 the whole would come to about 294 CPU-minutes.

Runs that outnumber the cores also cost more: eight copies of the race bench's tt run at once took 58 s to
73 s of CPU each, four at once 51 s to 55 s. CI had run both configurations with 12 jobs each, and each
sample or model bench starts up to three ngspice runs, so about 19 runs shared 8 cores. The project's
ngspice runs now take one of a fixed count of slots, one a core (auroraring/slots.py), and the core's
configuration runs on two jobs. The CI run of commit 395400f with the slots took 366.1 CPU-minutes and 55.2
minutes, no better on 8 cores; the sample runs came to 215.9 CPU-minutes. The slots stay, because they keep
a machine of 2 cores from running nine ngspice runs at once. No bench does less work than before, and the
budget is missed on this machine; it stands in signoff/pending as ci-cpu-budget. The last CI run, of commit
7122fc4, took 388.7 CPU-minutes and 58.0 minutes with the same figures (sample runs 230.0 CPU-minutes).

The CI run of commit 205e84c took 415.5 CPU-minutes and 61.4 minutes against the budget of 180 CPU-minutes and
30 minutes that CI within two cores needs. The ten sample runs took 231.4 CPU-minutes and the seven model
bench runs 38.7. The race bench now races both mismatch samples at every corner as well as the nominal core,
15 runs and 40.6 CPU-minutes against 7 runs before, the pulse sweep bench adds 13.0 CPU-minutes, and the
whole circuit's skew deck, 150 runs, left the run when the skew row moved to the core.

A fault checked alone re-ran the whole specification
----------------------------------------------------

To see the planted fault narrow_stage_supply caught before CI, ``signoff run signoff/auroraring.toml --only
faults -j 8`` was run. Its fault run finished in about seven minutes with throughput failing (6.112 Mb/s and
6.83 Mb/s), but signoff then ran every row of the specification on the clean project as the baseline, on two
jobs, which would have taken hours; the run was stopped after about 20 minutes. A fault is now checked
while designing by ``signoff sim`` of its row's bench on a patched copy, and caught in CI, where the rows of
the same run are the baseline.

Stop-rule patch applied with fuzz
---------------------------------

The planted stop-rule fault, tests/cases/two_read_stop_rule.patch, no longer applied with ``git apply``
after the sampler gained the waiting state: its trailing context had moved, and ``patch`` applied it with a
fuzz of 2. The change it makes was the right one, but a patch that only fuzz places can land elsewhere
after the next edit. It is now made again from the sampler as it stands, with the same change, and all six
patches in tests/cases passed ``git apply --check`` on commit 214a581.

COUNT one short at the end of a narrowing low tap phase
--------------------------------------------------------

Whole-circuit races with the extracted core, the counter and synchronizer schematics and the controller in
d_cosim published COUNT one short where the race ended in a narrowing low tap phase: 51 for 52 ring cycles at
ss_cold on a mismatch sample (configuration 0xdbd45da6) and 34 for 35 at ff_cold on sample 1 (0x94b42c4b). In
the last cycle the tap node fell below 20% of VDD and stage 5 answered the dip across VDD/2, but bit 0 did not
toggle. Shorter races at tt and ss_hot ended the same way, and every race that ended in a narrowing high phase
counted exactly. None of the sign-off races had ended in that band, ``make pulse`` ran only at ss_hot and
ff_cold, and ``make runt`` bisects one pulse shape, whose 21.7 mV gap at ss_cold hid how far the counter lagged.

The pulse sweep bench (``auroraring/pulsesweep.py``, row tap_pulses_counted) shows the fault on nominal devices.
It sends trains of single phases through the pulse bench's circuit, a coarse train from 1.5 to 2.8 element
delays and a fine one on a grid of a hundredth of an element delay through the span where stage 5 and the
counter start to respond, each fine width twice, at every corner and in both phases. Each pulse is judged on its
own: its depth at the tap node, whether it reaches 20% (low phase) or 80% (high phase) of VDD there, whether
n5 crosses VDD/2, and the toggles of bit 0 that follow it. On the 0.3/0.3 um first stage it found 7 pulses at
ss_cold in the low phase that reached 20% of VDD, that stage 5 answered and that COUNT missed: stage 5
answered dips from 373.8 mV below VDD/2 and the counter counted from 394.8 mV. In the high phase stage 5
answered from 256.1 mV and the counter from 278.0 mV, all below the 80% line
(``signoff sim signoff/auroraring.toml pulsesweep --corner ss_cold`` at commit b67f860).

The counter needed runts 2 mV to 8 mV deeper than those that switched the tap buffer's output, so the
buffer's first stage decided.
Scratch trains of the same circuit (one pulse a width, 0.5 ps to 1.2 ps apart, nominal devices) gave these
gaps, the counter's threshold less stage 5's in mV, high phase / low phase. The first stage's width is given
with the second stage's; the third and fourth stages are 1.3/1.8 and 2.0/2.8 um unless named.

==========================================  ===========  ===========  ===========  ===========  ===========
First stage, second stage, n/p (um)         tt           ss_cold      ss_hot       ff_cold      ff_hot
==========================================  ===========  ===========  ===========  ===========  ===========
0.3/0.3, 0.8/1.1 (the earlier buffer)       -3 / -2      +21 / +22    +9 / 0       -15 / 0      -21 / -13
0.4/0.4, 0.8/1.1                            -25 / -48    0 / -14      -16 / -41    -35 / -49    -50 / -56
0.3/0.3, 0.5/0.7                            -33 / -60    -5 / -19     -20 / -46    -45 / -62    -55 / -63
0.45/0.45, 1.2/1.65                         -6 / -14     +12 / +5     +3 / -19     -13 / -11    -24 / -24
0.6/0.6, 1.6/2.2                            -12 / -25    +7 / -5      -9 / -29     -16 / -17    -31 / -29
0.9/0.9, 2.4/3.3                            -20 / -29    -5 / -14     -20 / -33    -23 / -25    -33 / -33
1.2/1.2, 3.2/4.4, third 1.6/2.2 (adopted)   -28 / -32    -11 / -18    -25 / -37    -30 / -22    -39 / -37
0.9/0.9, 1.6/2.2                            -56 / -86    -31 / -54    -50 / -82    -62 / -78    -75 / -90
==========================================  ===========  ===========  ===========  ===========  ===========

A smaller second stage or a wider first stage alone makes the counter more sensitive everywhere, and most at the
fast corners, so ss_cold stays the last to follow. Widening the first stage at a fixed ratio to its load moves
ss_cold most, so the minimum devices were what lagged at 1.08 V and -40 C against stage 5's 2.4/3 um inverter.
The TSPC was also tried with its input and precharge devices widened (x pull-ups 1.0 to 1.6 um, y precharge
1.2 to 1.8 um) behind the adopted buffer. It moved the gaps by 3 mV at most and was not kept, because the
buffer's first stage sets the threshold.

The adopted buffer is 1.2/1.2, 3.2/4.4, 1.6/2.2 and 2.0/2.8 um, drawn with its second stage in two fingers in
both row ends. DRC, LVS and extraction of the core pass (``signoff run signoff/core.toml --only drc,lvs,pex``),
and the worst ring node, the dummy's n13, carries 4.92 fF against 4.87 fF before (``signoff sim
signoff/core.toml wiring``). The first stage puts 2.4 um of gate on n4 and on n13, where it put 0.6 um.
``make runt`` (nominal devices, 3.2 fF on a ring node and 4.85 fF on the tap node) gives:

=======  =====  ============  ============  ========  =======
Corner   Phase  Stage 5 (mV)  Counter (mV)  Gap (mV)  CPU (s)
=======  =====  ============  ============  ========  =======
tt       high   216.3         188.3         -28.0     133
tt       low    359.9         323.6         -36.4     130
ss_cold  high   249.7         239.0         -10.7     147
ss_cold  low    363.7         345.4         -18.3     131
ss_hot   high   207.8         181.9         -25.8     139
ss_hot   low    336.5         297.2         -39.2     161
ff_cold  high   234.1         202.0         -32.2     97
ff_cold  low    370.4         341.4         -29.0     118
ff_hot   high   211.4         167.9         -43.5     129
ff_hot   low    340.0         302.1         -37.9     106
=======  =====  ============  ============  ========  =======

The counter now counts every runt that stage 5 answers, with 10.7 mV to spare at the least (ss_cold, high
phase). The gap spreads by 33 mV across the corners in the high phase, so the fast and hot corner lies 3.5 mV
past the 40 mV budget, on the side where the counter counts a runt that stage 5 does not answer. A band of
43.5 mV is about 0.07 of an element, so about 0.4% of the races at ff_hot that end in a narrowing high phase
can publish one count more than the reading gives. In the scratch trains the 0.9/0.9 um stage, whose gaps are
about 6 mV smaller, left ss_cold 4.7 mV from a miss, so the margin on the side of a missed count was kept.

``make pulse`` counts phases down to 332.4 ps high and 360.3 ps low at ss_hot and 126.7 ps and 142.3 ps at
ff_cold, against budgets of 384.3 ps and 150.4 ps, and no pulse that stage 5 passed was missed at either corner;
the stage delay into the tap node, on which the budget rests, rose from 242.9 ps to 249.8 ps at ss_hot with the
heavier tap node. The pulse bench's retention runs and the saturate bench gave no error at any corner, and the
supply current at tt rose from 705.4 uA to 727.7 uA (``signoff sim signoff/auroraring.toml current saturate
pulse`` at every corner). The race bench gives 505.6 MHz at tt, 298.1 MHz at ss_cold, 310.7 MHz at ss_hot,
786.4 MHz at ff_cold and 734.1 MHz at ff_hot on nominal devices, 0.6% to 0.7% below the earlier core.

The extracted core has 956 devices, four more than before, and the kit draws its mismatch per device in the
order of the netlist, so the draws fall otherwise (the core's last device drew other values) and mismatch
samples 1 and 2 are other dies than before. ``make tuned`` picked 0xf59f3dc2 after 13 trials and 0x09a501dc after 1 trial for them.

In the CI run of commit 205e84c the pulse sweep bench found no error at any corner. Its thresholds, depths
at the tap node in mV, stage 5 against the counter:

=======  ===============  ===============  =======
Corner   High phase       Low phase        CPU (s)
=======  ===============  ===============  =======
tt       222.7 / 194.2    369.7 / 326.8    156
ss_cold  250.3 / 242.8    368.3 / 346.9    191
ss_hot   209.3 / 184.6    341.3 / 303.7    205
ff_cold  235.2 / 212.1    375.3 / 351.2    107
ff_hot   214.0 / 171.3    342.1 / 300.7    119
=======  ===============  ===============  =======

The train's pulses put the counter 7.5 mV below stage 5 at ss_cold in the high phase, 3.2 mV closer than the
single runt of ``make runt``. The same run counted all 20 sample bench races exactly (32 to 44 cycles), and
the bench adds 13.0 CPU-minutes to CI.
