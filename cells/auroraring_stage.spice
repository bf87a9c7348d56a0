.subckt auroraring_stage in out sel0 sel1 vdd vss

* select decoder
xdec_n_sel0 sel0_n sel0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ static decoder, minimum size
xdec_p_sel0 sel0_n sel0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_n_sel1 sel1_n sel1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_p_sel1 sel1_n sel1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_na0 pick0 sel0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_nb0 pick0 sel1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pa0 nor0 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_pb0 pick0 sel1 nor0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_ni0 pick0_n pick0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pi0 pick0_n pick0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_na1 pick1 sel0_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_nb1 pick1 sel1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pa1 nor1 sel0_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_pb1 pick1 sel1 nor1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_ni1 pick1_n pick1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pi1 pick1_n pick1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_na2 pick2 sel0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_nb2 pick2 sel1_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pa2 nor2 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_pb2 pick2 sel1_n nor2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_ni2 pick2_n pick2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pi2 pick2_n pick2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_na3 pick3 sel0_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_nb3 pick3 sel1_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pa3 nor3 sel0_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_pb3 pick3 sel1_n nor3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdec_ni3 pick3_n pick3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdec_pi3 pick3_n pick3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* inverter 0
xin_n0 in pick0 a0 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ about 0.4 of the inverter, wider only adds node junction
xin_p0 in pick0_n a0 vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xhold0 a0 pick0_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ holds an idle input low
xinv_n0 b0 a0 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stage delay within 3% from 1.5u to 6u at ss_hot
xinv_p0 b0 a0 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xout_n0 b0 pick0 out vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ wider than the input gate, it charges the ring node
xout_p0 b0 pick0_n out vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_a0 a0 vss cparasitic c=0.2f
xwire_b0 b0 vss cparasitic c=0.2f

* inverter 1
xin_n1 in pick1 a1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xin_p1 in pick1_n a1 vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xhold1 a1 pick1_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinv_n1 b1 a1 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv_p1 b1 a1 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xout_n1 b1 pick1 out vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xout_p1 b1 pick1_n out vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_a1 a1 vss cparasitic c=0.2f
xwire_b1 b1 vss cparasitic c=0.2f

* inverter 2
xin_n2 in pick2 a2 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xin_p2 in pick2_n a2 vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xhold2 a2 pick2_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinv_n2 b2 a2 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv_p2 b2 a2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xout_n2 b2 pick2 out vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xout_p2 b2 pick2_n out vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_a2 a2 vss cparasitic c=0.2f
xwire_b2 b2 vss cparasitic c=0.2f

* inverter 3
xin_n3 in pick3 a3 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xin_p3 in pick3_n a3 vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xhold3 a3 pick3_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinv_n3 b3 a3 vss vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv_p3 b3 a3 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xout_n3 b3 pick3 out vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xout_p3 b3 pick3_n out vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_a3 a3 vss cparasitic c=0.2f
xwire_b3 b3 vss cparasitic c=0.2f

* decoder wires
xwire_sel0_n sel0_n vss cparasitic c=0.1f
xwire_sel1_n sel1_n vss cparasitic c=0.1f
xwire_nor0 nor0 vss cparasitic c=0.1f
xwire_pick0 pick0 vss cparasitic c=0.1f
xwire_nor1 nor1 vss cparasitic c=0.1f
xwire_pick1 pick1 vss cparasitic c=0.1f
xwire_nor2 nor2 vss cparasitic c=0.1f
xwire_pick2 pick2 vss cparasitic c=0.1f
xwire_nor3 nor3 vss cparasitic c=0.1f
xwire_pick3 pick3 vss cparasitic c=0.1f
xwire_pick0_n pick0_n vss cparasitic c=0.1f
xwire_pick1_n pick1_n vss cparasitic c=0.1f
xwire_pick2_n pick2_n vss cparasitic c=0.1f
xwire_pick3_n pick3_n vss cparasitic c=0.1f

.ends
