.subckt auroraring_injector start ina outa inb outb vdd vss

* start buffer
xbuf_n1 start_n start vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ light load on the controller's start line
xbuf_p1 start_n start vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xbuf_n2 start_buf start_n vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  $ drives two wide nand gates
xbuf_p2 start_buf start_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u

* nand a, ring input on top so the ring edge sees a discharged middle node
* The middle node is pulled to vdd while start is low. Left alone it creeps up by leakage through
* the ring-input device, and the launch would depend on how long start stayed low.
xnand_a_p1 outa ina vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 um took 167 ps into the four inverters of stage 1 at ss_cold
xnand_a_p2 outa start_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_a_n1 outa ina mid_a vss sg13_lv_nmos w=6.2u l=0.13u ad=2.108p as=2.108p pd=13.08u ps=13.08u  $ 0.8 um2 gate area sets the launch skew from mismatch
xnand_a_n2 mid_a start_buf vss vss sg13_lv_nmos w=6.2u l=0.13u ad=2.108p as=2.108p pd=13.08u ps=13.08u  $ 0.8 um2 gate area sets the launch skew from mismatch
xnand_a_pre mid_a start_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small, it has the whole gap between races

* nand b, mirror of nand a
xnand_b_p1 outb inb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnand_b_p2 outb start_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_b_n1 outb inb mid_b vss sg13_lv_nmos w=6.2u l=0.13u ad=2.108p as=2.108p pd=13.08u ps=13.08u
xnand_b_n2 mid_b start_buf vss vss sg13_lv_nmos w=6.2u l=0.13u ad=2.108p as=2.108p pd=13.08u ps=13.08u
xnand_b_pre mid_b start_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
