.subckt auroraring_tapbuf in out vdd vss

* four stages at a fanout near 1.6
* A narrow tap phase shrinks in every stage whose edges are slow against it, so the chain rises
* in small steps to the counter clock load instead of in one large one. The first stage is all
* the ring node sees.
xn1 s1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ ring node load, with the dummy on element 13
xp1 s1 in vdd vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ 1.4:1 keeps both phases within 10 ps at ss and ff
xn2 s2 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xp2 s2 s1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xn3 s3 s2 vss vss sg13_lv_nmos w=1.3u l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u
xp3 s3 s2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xn4 out s3 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ tspc clock gates and the tap wire, about 9 fF
xp4 out s3 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends
