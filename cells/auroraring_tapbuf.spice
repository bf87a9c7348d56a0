.subckt auroraring_tapbuf in out vdd vss

* four stages, the first one slow
* The first stage decides a runt at the tap as stage 5 does. Minimum devices into the second stage
* and a 1:1 ratio give it the runt thresholds of stage 5 (make runt). The stages behind it rise at a
* fanout near 1.6 to the counter clock load.
xn1 s1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ runt thresholds of stage 5 (make runt)
xp1 s1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 1:1 sets the input threshold low, as in stage 5
xn2 s2 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xp2 s2 s1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xn3 s3 s2 vss vss sg13_lv_nmos w=1.3u l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u
xp3 s3 s2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xn4 out s3 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ tspc clock gates and the tap wire, about 9 fF
xp4 out s3 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends
