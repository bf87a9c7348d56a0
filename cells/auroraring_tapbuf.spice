.subckt auroraring_tapbuf in out vdd vss

* four stages, the first one sized against stage 5
* The first stage must count every runt that stage 5 answers, at every corner and in both phases. A minimum
* first stage lost most at ss_cold, where narrow devices lag the ring's wide ones. Wide devices into a second
* stage of about 2.7 times their gate track stage 5 from corner to corner (make runt, and the pulse sweep
* bench). The stages behind it rise at a fanout near 1.5 to the counter clock load.
xn1 s1 in vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 1:1 balances the two phases at ss_cold
xp1 s1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xn2 s2 s1 vss vss sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u  $ the first stage's load, sets its runt threshold
xp2 s2 s1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ad=1.496p as=1.496p pd=9.48u ps=9.48u
xn3 s3 s2 vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xp3 s3 s2 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u
xn4 out s3 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ tspc clock gates and the tap wire, about 9 fF
xp4 out s3 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends
