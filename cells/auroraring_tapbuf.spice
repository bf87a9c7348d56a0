.subckt auroraring_tapbuf in out vdd vss
* light first stage, so the ring node sees little load
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp1 mid in vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* second stage drives the counter clock and its wire: 2:3 n:p for near-equal edges, wide enough that
* the narrowest pulse keeps its width into the TSPC (pulse-width sweep of the design review, R3)
xn2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xwire_mid mid vss cparasitic c=0.3f
.ends
