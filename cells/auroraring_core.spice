* auroraring_core: 18-element even ring, injector at elements 0 and 9
.include auroraring_stage.spice
.include auroraring_injector.spice
.include auroraring_tapbuf.spice

.subckt auroraring_core start cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 tap vdd vss

* injector, elements 0 and 9
xinject start n17 n0 n8 n9 vdd vss auroraring_injector

* stages 1 to 8, elements 1 to 8
xstage1 n0 n1 cfg0 cfg1 vdd vss auroraring_stage
xstage2 n1 n2 cfg2 cfg3 vdd vss auroraring_stage
xstage3 n2 n3 cfg4 cfg5 vdd vss auroraring_stage
xstage4 n3 n4 cfg6 cfg7 vdd vss auroraring_stage
xstage5 n4 n5 cfg8 cfg9 vdd vss auroraring_stage
xstage6 n5 n6 cfg10 cfg11 vdd vss auroraring_stage
xstage7 n6 n7 cfg12 cfg13 vdd vss auroraring_stage
xstage8 n7 n8 cfg14 cfg15 vdd vss auroraring_stage

* stages 9 to 16, elements 10 to 17
xstage9 n9 n10 cfg16 cfg17 vdd vss auroraring_stage
xstage10 n10 n11 cfg18 cfg19 vdd vss auroraring_stage
xstage11 n11 n12 cfg20 cfg21 vdd vss auroraring_stage
xstage12 n12 n13 cfg22 cfg23 vdd vss auroraring_stage
xstage13 n13 n14 cfg24 cfg25 vdd vss auroraring_stage
xstage14 n14 n15 cfg26 cfg27 vdd vss auroraring_stage
xstage15 n15 n16 cfg28 cfg29 vdd vss auroraring_stage
xstage16 n16 n17 cfg30 cfg31 vdd vss auroraring_stage

* tap at element 4, matched dummy at element 13
xtap n4 tap vdd vss auroraring_tapbuf
xdummy n13 dummy_out vdd vss auroraring_tapbuf

* counter clock input on the dummy: the tspc's two main clock gate pairs, outputs left open
xload_p1 load1 dummy_out vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xp_x1 and xn_z2
xload_n1 load1 dummy_out vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_p2 load2 dummy_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ as xp_y and xn_y2
xload_n2 load2 dummy_out vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

.ends
