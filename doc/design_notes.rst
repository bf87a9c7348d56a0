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
