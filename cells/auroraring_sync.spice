.subckt auroraring_sync clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss

* first rank, rising edge
xfirst0 meta0 meta0_n clk d0 rst_n vdd vss sg13g2_dfrbp_1
xfirst1 meta1 meta1_n clk d1 rst_n vdd vss sg13g2_dfrbp_1
xfirst2 meta2 meta2_n clk d2 rst_n vdd vss sg13g2_dfrbp_1
xfirst3 meta3 meta3_n clk d3 rst_n vdd vss sg13g2_dfrbp_1
xfirst4 meta4 meta4_n clk d4 rst_n vdd vss sg13g2_dfrbp_1
xfirst5 meta5 meta5_n clk d5 rst_n vdd vss sg13g2_dfrbp_1
xfirst6 meta6 meta6_n clk d6 rst_n vdd vss sg13g2_dfrbp_1
xfirst7 meta7 meta7_n clk d7 rst_n vdd vss sg13g2_dfrbp_1
xfirst8 meta8 meta8_n clk d8 rst_n vdd vss sg13g2_dfrbp_1

* second rank, falling edge
* The second rank takes the first rank's value half a period later, so each count reaches COUNT_SYNC
* one CLK edge sooner than through two rising-edge flops.
xclock_n clk_n clk vdd vss sg13g2_inv_2  $ nine clock pins of 2.8 fF and 4 fF of wire, 116 ps from the CLK fall at ss_cold
xsecond0 q0 q0_n clk_n meta0 rst_n vdd vss sg13g2_dfrbp_1
xsecond1 q1 q1_n clk_n meta1 rst_n vdd vss sg13g2_dfrbp_1
xsecond2 q2 q2_n clk_n meta2 rst_n vdd vss sg13g2_dfrbp_1
xsecond3 q3 q3_n clk_n meta3 rst_n vdd vss sg13g2_dfrbp_1
xsecond4 q4 q4_n clk_n meta4 rst_n vdd vss sg13g2_dfrbp_1
xsecond5 q5 q5_n clk_n meta5 rst_n vdd vss sg13g2_dfrbp_1
xsecond6 q6 q6_n clk_n meta6 rst_n vdd vss sg13g2_dfrbp_1
xsecond7 q7 q7_n clk_n meta7 rst_n vdd vss sg13g2_dfrbp_1
xsecond8 q8 q8_n clk_n meta8 rst_n vdd vss sg13g2_dfrbp_1

* wire loads
xwire_clk_n clk_n vss cparasitic c=4f
xwire_meta0 meta0 vss cparasitic c=0.5f
xwire_meta1 meta1 vss cparasitic c=0.5f
xwire_meta2 meta2 vss cparasitic c=0.5f
xwire_meta3 meta3 vss cparasitic c=0.5f
xwire_meta4 meta4 vss cparasitic c=0.5f
xwire_meta5 meta5 vss cparasitic c=0.5f
xwire_meta6 meta6 vss cparasitic c=0.5f
xwire_meta7 meta7 vss cparasitic c=0.5f
xwire_meta8 meta8 vss cparasitic c=0.5f
xwire_meta0_n meta0_n vss cparasitic c=0.1f
xwire_meta1_n meta1_n vss cparasitic c=0.1f
xwire_meta2_n meta2_n vss cparasitic c=0.1f
xwire_meta3_n meta3_n vss cparasitic c=0.1f
xwire_meta4_n meta4_n vss cparasitic c=0.1f
xwire_meta5_n meta5_n vss cparasitic c=0.1f
xwire_meta6_n meta6_n vss cparasitic c=0.1f
xwire_meta7_n meta7_n vss cparasitic c=0.1f
xwire_meta8_n meta8_n vss cparasitic c=0.1f
xwire_q0_n q0_n vss cparasitic c=0.1f
xwire_q1_n q1_n vss cparasitic c=0.1f
xwire_q2_n q2_n vss cparasitic c=0.1f
xwire_q3_n q3_n vss cparasitic c=0.1f
xwire_q4_n q4_n vss cparasitic c=0.1f
xwire_q5_n q5_n vss cparasitic c=0.1f
xwire_q6_n q6_n vss cparasitic c=0.1f
xwire_q7_n q7_n vss cparasitic c=0.1f
xwire_q8_n q8_n vss cparasitic c=0.1f
.ends
