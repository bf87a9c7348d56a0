Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was made.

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
