.subckt auroraring_tapbuf in out vdd vss
* light first stage, so the ring node sees little load
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp1 mid in vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xwire_mid mid vss cparasitic c=0.3f
.ends
