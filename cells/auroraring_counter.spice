.include auroraring_tspc.spice

.subckt auroraring_counter tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss

* bit 0
xbit0 tap cnt_rst_n full q0 qb0 vdd vss auroraring_tspc

* bits 1 to 8, each toggling on the fall of the bit below
xbit1 q1 qb1 qb0 qb1 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit2 q2 qb2 qb1 qb2 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit3 q3 qb3 qb2 qb3 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit4 q4 qb4 qb3 qb4 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit5 q5 qb5 qb4 qb5 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit6 q6 qb6 qb5 qb6 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit7 q7 qb7 qb6 qb7 cnt_rst_n vdd vss sg13g2_dfrbp_1
xbit8 q8 qb8 qb7 qb8 cnt_rst_n vdd vss sg13g2_dfrbp_1

* all ones in bits 1 to 8
xlow upper_low q1 q2 q3 q4 vdd vss sg13g2_nand4_1
xhigh upper_high q5 q6 q7 q8 vdd vss sg13g2_nand4_1
xupper upper upper_low upper_high vdd vss sg13g2_nor2_1

* saturation gate
* Bit 0 is the last to rise on the way to 511, so it has a gate input of its own and full
* rises within the following tap phase, before the next rising edge can toggle bit 0.
xp_e1 en q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp_e2 en upper vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn_e1 en q0 se vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xn_e2 se upper vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xn_full full en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp_full full en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* wire loads
xwire_full full vss cparasitic c=0.3f
xwire_se se vss cparasitic c=0.1f
xwire_en en vss cparasitic c=0.5f
xwire_qb0 qb0 vss cparasitic c=0.5f
xwire_qb1 qb1 vss cparasitic c=0.5f
xwire_qb2 qb2 vss cparasitic c=0.5f
xwire_qb3 qb3 vss cparasitic c=0.5f
xwire_qb4 qb4 vss cparasitic c=0.5f
xwire_qb5 qb5 vss cparasitic c=0.5f
xwire_qb6 qb6 vss cparasitic c=0.5f
xwire_qb7 qb7 vss cparasitic c=0.5f
xwire_qb8 qb8 vss cparasitic c=0.3f
xwire_upper_low upper_low vss cparasitic c=0.3f
xwire_upper_high upper_high vss cparasitic c=0.3f
xwire_upper upper vss cparasitic c=0.5f
.ends
