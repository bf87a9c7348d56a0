.subckt auroraring_injector start ina outa inb outb vdd vss

* start buffer
xbuf_n1 start_n start vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ a fast start edge at the nands, whose start devices set the launch skew
xbuf_p1 start_n start vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xbuf_n2 start_buf start_n vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u  $ two fingers at the full band height; with the first stage doubled, 25% less skew at ss_cold
xbuf_p2 start_buf start_n vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* nand a, ring input on top so the ring edge sees a discharged middle node
* The middle node is pulled to vdd while start is low. Left alone it creeps up by leakage through
* the ring-input device, and the launch would depend on how long start stayed low.
xnand_a_p1 outa ina vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 um took 167 ps into the four inverters of stage 1 at ss_cold
xnand_a_p2 outa start_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_a_n1 outa ina mid_a vss sg13_lv_nmos w=9.6u l=0.13u ad=3.264p as=3.264p pd=19.88u ps=19.88u  $ four fingers at the full height of the nmos band
xnand_a_n2 mid_a start_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.264p as=3.264p pd=19.88u ps=19.88u  $ its mismatch sets most of the launch skew, with the start edge's slope
xnand_a_pre mid_a start_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small, it has the whole gap between races

* nand b, mirror of nand a
xnand_b_p1 outb inb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnand_b_p2 outb start_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_b_n1 outb inb mid_b vss sg13_lv_nmos w=9.6u l=0.13u ad=3.264p as=3.264p pd=19.88u ps=19.88u
xnand_b_n2 mid_b start_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.264p as=3.264p pd=19.88u ps=19.88u
xnand_b_pre mid_b start_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
