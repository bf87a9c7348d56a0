.include auroraring_controller.spice

.subckt auroraring clk rst_n reg_we reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 random_valid alert vdd vss

* ring, injector, tap and dummy
* The core is the first instance, so the kit draws its mismatch in the same order as in a deck
* that holds the core alone.
xcore start
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ tap vdd vss auroraring_core

* controller, co-simulated
xcontrol clk rst_n reg_we reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31
+ count_sync0 count_sync1 count_sync2 count_sync3 count_sync4 count_sync5 count_sync6 count_sync7 count_sync8
+ start cnt_rst_n
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 random_valid alert vdd vss
+ auroraring_controller

* counter and synchronizer
xcounter tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
xclock clk_sync clk vdd vss sg13g2_buf_4
xsync clk_sync rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8
+ count_sync0 count_sync1 count_sync2 count_sync3 count_sync4 count_sync5 count_sync6 count_sync7 count_sync8
+ vdd vss auroraring_sync

* wire loads
xwire_tap tap vss cparasitic c=2f
xwire_start start vss cparasitic c=3f
xwire_reset cnt_rst_n vss cparasitic c=5f
xwire_clock clk_sync vss cparasitic c=10f
* counter to synchronizer, synchronizer to controller, configuration bus across the core
xwire_q0 q0 vss cparasitic c=2f
xwire_q1 q1 vss cparasitic c=2f
xwire_q2 q2 vss cparasitic c=2f
xwire_q3 q3 vss cparasitic c=2f
xwire_q4 q4 vss cparasitic c=2f
xwire_q5 q5 vss cparasitic c=2f
xwire_q6 q6 vss cparasitic c=2f
xwire_q7 q7 vss cparasitic c=2f
xwire_q8 q8 vss cparasitic c=2f
xwire_cs0 count_sync0 vss cparasitic c=3f
xwire_cs1 count_sync1 vss cparasitic c=3f
xwire_cs2 count_sync2 vss cparasitic c=3f
xwire_cs3 count_sync3 vss cparasitic c=3f
xwire_cs4 count_sync4 vss cparasitic c=3f
xwire_cs5 count_sync5 vss cparasitic c=3f
xwire_cs6 count_sync6 vss cparasitic c=3f
xwire_cs7 count_sync7 vss cparasitic c=3f
xwire_cs8 count_sync8 vss cparasitic c=3f
xwire_cfg0 cfg0 vss cparasitic c=4f
xwire_cfg1 cfg1 vss cparasitic c=4f
xwire_cfg2 cfg2 vss cparasitic c=4f
xwire_cfg3 cfg3 vss cparasitic c=4f
xwire_cfg4 cfg4 vss cparasitic c=4f
xwire_cfg5 cfg5 vss cparasitic c=4f
xwire_cfg6 cfg6 vss cparasitic c=4f
xwire_cfg7 cfg7 vss cparasitic c=4f
xwire_cfg8 cfg8 vss cparasitic c=4f
xwire_cfg9 cfg9 vss cparasitic c=4f
xwire_cfg10 cfg10 vss cparasitic c=4f
xwire_cfg11 cfg11 vss cparasitic c=4f
xwire_cfg12 cfg12 vss cparasitic c=4f
xwire_cfg13 cfg13 vss cparasitic c=4f
xwire_cfg14 cfg14 vss cparasitic c=4f
xwire_cfg15 cfg15 vss cparasitic c=4f
xwire_cfg16 cfg16 vss cparasitic c=4f
xwire_cfg17 cfg17 vss cparasitic c=4f
xwire_cfg18 cfg18 vss cparasitic c=4f
xwire_cfg19 cfg19 vss cparasitic c=4f
xwire_cfg20 cfg20 vss cparasitic c=4f
xwire_cfg21 cfg21 vss cparasitic c=4f
xwire_cfg22 cfg22 vss cparasitic c=4f
xwire_cfg23 cfg23 vss cparasitic c=4f
xwire_cfg24 cfg24 vss cparasitic c=4f
xwire_cfg25 cfg25 vss cparasitic c=4f
xwire_cfg26 cfg26 vss cparasitic c=4f
xwire_cfg27 cfg27 vss cparasitic c=4f
xwire_cfg28 cfg28 vss cparasitic c=4f
xwire_cfg29 cfg29 vss cparasitic c=4f
xwire_cfg30 cfg30 vss cparasitic c=4f
xwire_cfg31 cfg31 vss cparasitic c=4f
.ends
