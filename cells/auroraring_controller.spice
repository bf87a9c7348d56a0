.subckt auroraring_controller clk rst_n reg_we reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31
+ count_sync0 count_sync1 count_sync2 count_sync3 count_sync4 count_sync5 count_sync6 count_sync7 count_sync8
+ start cnt_rst_n
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 random_valid alert vdd vss

* input gates, so the clock and the synchronizer see a real load
xin_clk clk_b clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_b rst_n vdd vss sg13g2_buf_1
xin_count_sync0 count_sync0_b count_sync0 vdd vss sg13g2_buf_1
xin_count_sync1 count_sync1_b count_sync1 vdd vss sg13g2_buf_1
xin_count_sync2 count_sync2_b count_sync2 vdd vss sg13g2_buf_1
xin_count_sync3 count_sync3_b count_sync3 vdd vss sg13g2_buf_1
xin_count_sync4 count_sync4_b count_sync4 vdd vss sg13g2_buf_1
xin_count_sync5 count_sync5_b count_sync5 vdd vss sg13g2_buf_1
xin_count_sync6 count_sync6_b count_sync6 vdd vss sg13g2_buf_1
xin_count_sync7 count_sync7_b count_sync7 vdd vss sg13g2_buf_1
xin_count_sync8 count_sync8_b count_sync8 vdd vss sg13g2_buf_1
xwire_clk_b clk_b vss cparasitic c=1f
xwire_rst_n_b rst_n_b vss cparasitic c=1f
xwire_count_sync0_b count_sync0_b vss cparasitic c=1f
xwire_count_sync1_b count_sync1_b vss cparasitic c=1f
xwire_count_sync2_b count_sync2_b vss cparasitic c=1f
xwire_count_sync3_b count_sync3_b vss cparasitic c=1f
xwire_count_sync4_b count_sync4_b vss cparasitic c=1f
xwire_count_sync5_b count_sync5_b vss cparasitic c=1f
xwire_count_sync6_b count_sync6_b vss cparasitic c=1f
xwire_count_sync7_b count_sync7_b vss cparasitic c=1f
xwire_count_sync8_b count_sync8_b vss cparasitic c=1f

* analog to digital
ain
+ [clk_b rst_n_b count_sync0_b count_sync1_b count_sync2_b count_sync3_b count_sync4_b count_sync5_b count_sync6_b count_sync7_b count_sync8_b]
+ [clk_d rst_n_d count_sync0_d count_sync1_d count_sync2_d count_sync3_d count_sync4_d count_sync5_d count_sync6_d count_sync7_d count_sync8_d]
+ adc_input
* One threshold for both levels. Between two thresholds the bridge puts out an unknown state, and
* Icarus takes 0 to x and x to 1 as two rising edges, so a slow clock edge was counted twice.
.model adc_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* controller in icarus, vector bits most significant first
alogic
+ [clk_d rst_n_d reg_we reg_addr1 reg_addr0 count_sync8_d count_sync7_d count_sync6_d count_sync5_d count_sync4_d count_sync3_d count_sync2_d count_sync1_d count_sync0_d
+ reg_wdata31 reg_wdata30 reg_wdata29 reg_wdata28 reg_wdata27 reg_wdata26 reg_wdata25 reg_wdata24 reg_wdata23 reg_wdata22 reg_wdata21 reg_wdata20 reg_wdata19 reg_wdata18 reg_wdata17 reg_wdata16
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [start_d cnt_rst_n_d random_valid_d alert_d fail_d block_ok_d ready_d random2_d random1_d random0_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ cfg31_n_d cfg30_n_d cfg29_n_d cfg28_n_d cfg27_n_d cfg26_n_d cfg25_n_d cfg24_n_d cfg23_n_d cfg22_n_d cfg21_n_d cfg20_n_d cfg19_n_d cfg18_n_d cfg17_n_d cfg16_n_d
+ cfg15_n_d cfg14_n_d cfg13_n_d cfg12_n_d cfg11_n_d cfg10_n_d cfg9_n_d cfg8_n_d cfg7_n_d cfg6_n_d cfg5_n_d cfg4_n_d cfg3_n_d cfg2_n_d cfg1_n_d cfg0_n_d]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/auroraring_cosim.vvp"] delay=50p

* digital to analog, then drivers
adrive
+ [start_d cnt_rst_n_d cfg0_n_d cfg1_n_d cfg2_n_d cfg3_n_d cfg4_n_d cfg5_n_d cfg6_n_d cfg7_n_d cfg8_n_d cfg9_n_d
+ cfg10_n_d cfg11_n_d cfg12_n_d cfg13_n_d cfg14_n_d cfg15_n_d cfg16_n_d cfg17_n_d cfg18_n_d cfg19_n_d cfg20_n_d cfg21_n_d
+ cfg22_n_d cfg23_n_d cfg24_n_d cfg25_n_d cfg26_n_d cfg27_n_d cfg28_n_d cfg29_n_d cfg30_n_d cfg31_n_d]
+ [start_a cnt_rst_n_a cfg0_n_a cfg1_n_a cfg2_n_a cfg3_n_a cfg4_n_a cfg5_n_a cfg6_n_a cfg7_n_a cfg8_n_a cfg9_n_a
+ cfg10_n_a cfg11_n_a cfg12_n_a cfg13_n_a cfg14_n_a cfg15_n_a cfg16_n_a cfg17_n_a cfg18_n_a cfg19_n_a cfg20_n_a cfg21_n_a
+ cfg22_n_a cfg23_n_a cfg24_n_a cfg25_n_a cfg26_n_a cfg27_n_a cfg28_n_a cfg29_n_a cfg30_n_a cfg31_n_a]
+ dac_drive
.model dac_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p
xwire_start_a start_a vss cparasitic c=1f
xwire_cnt_rst_n_a cnt_rst_n_a vss cparasitic c=1f
xwire_cfg0_n_a cfg0_n_a vss cparasitic c=1f
xwire_cfg1_n_a cfg1_n_a vss cparasitic c=1f
xwire_cfg2_n_a cfg2_n_a vss cparasitic c=1f
xwire_cfg3_n_a cfg3_n_a vss cparasitic c=1f
xwire_cfg4_n_a cfg4_n_a vss cparasitic c=1f
xwire_cfg5_n_a cfg5_n_a vss cparasitic c=1f
xwire_cfg6_n_a cfg6_n_a vss cparasitic c=1f
xwire_cfg7_n_a cfg7_n_a vss cparasitic c=1f
xwire_cfg8_n_a cfg8_n_a vss cparasitic c=1f
xwire_cfg9_n_a cfg9_n_a vss cparasitic c=1f
xwire_cfg10_n_a cfg10_n_a vss cparasitic c=1f
xwire_cfg11_n_a cfg11_n_a vss cparasitic c=1f
xwire_cfg12_n_a cfg12_n_a vss cparasitic c=1f
xwire_cfg13_n_a cfg13_n_a vss cparasitic c=1f
xwire_cfg14_n_a cfg14_n_a vss cparasitic c=1f
xwire_cfg15_n_a cfg15_n_a vss cparasitic c=1f
xwire_cfg16_n_a cfg16_n_a vss cparasitic c=1f
xwire_cfg17_n_a cfg17_n_a vss cparasitic c=1f
xwire_cfg18_n_a cfg18_n_a vss cparasitic c=1f
xwire_cfg19_n_a cfg19_n_a vss cparasitic c=1f
xwire_cfg20_n_a cfg20_n_a vss cparasitic c=1f
xwire_cfg21_n_a cfg21_n_a vss cparasitic c=1f
xwire_cfg22_n_a cfg22_n_a vss cparasitic c=1f
xwire_cfg23_n_a cfg23_n_a vss cparasitic c=1f
xwire_cfg24_n_a cfg24_n_a vss cparasitic c=1f
xwire_cfg25_n_a cfg25_n_a vss cparasitic c=1f
xwire_cfg26_n_a cfg26_n_a vss cparasitic c=1f
xwire_cfg27_n_a cfg27_n_a vss cparasitic c=1f
xwire_cfg28_n_a cfg28_n_a vss cparasitic c=1f
xwire_cfg29_n_a cfg29_n_a vss cparasitic c=1f
xwire_cfg30_n_a cfg30_n_a vss cparasitic c=1f
xwire_cfg31_n_a cfg31_n_a vss cparasitic c=1f
xout_start start start_a vdd vss sg13g2_buf_2
* nine flip-flop resets and the tspc share this net
xout_cnt_rst_n cnt_rst_n cnt_rst_n_a vdd vss sg13g2_buf_4
* The controller hands over CFG inverted, and one inverter a bit restores it. CFG is static during a
* race, and an inverter has half the devices of a buffer in every whole-circuit run.
xout_cfg0 cfg0 cfg0_n_a vdd vss sg13g2_inv_1
xout_cfg1 cfg1 cfg1_n_a vdd vss sg13g2_inv_1
xout_cfg2 cfg2 cfg2_n_a vdd vss sg13g2_inv_1
xout_cfg3 cfg3 cfg3_n_a vdd vss sg13g2_inv_1
xout_cfg4 cfg4 cfg4_n_a vdd vss sg13g2_inv_1
xout_cfg5 cfg5 cfg5_n_a vdd vss sg13g2_inv_1
xout_cfg6 cfg6 cfg6_n_a vdd vss sg13g2_inv_1
xout_cfg7 cfg7 cfg7_n_a vdd vss sg13g2_inv_1
xout_cfg8 cfg8 cfg8_n_a vdd vss sg13g2_inv_1
xout_cfg9 cfg9 cfg9_n_a vdd vss sg13g2_inv_1
xout_cfg10 cfg10 cfg10_n_a vdd vss sg13g2_inv_1
xout_cfg11 cfg11 cfg11_n_a vdd vss sg13g2_inv_1
xout_cfg12 cfg12 cfg12_n_a vdd vss sg13g2_inv_1
xout_cfg13 cfg13 cfg13_n_a vdd vss sg13g2_inv_1
xout_cfg14 cfg14 cfg14_n_a vdd vss sg13g2_inv_1
xout_cfg15 cfg15 cfg15_n_a vdd vss sg13g2_inv_1
xout_cfg16 cfg16 cfg16_n_a vdd vss sg13g2_inv_1
xout_cfg17 cfg17 cfg17_n_a vdd vss sg13g2_inv_1
xout_cfg18 cfg18 cfg18_n_a vdd vss sg13g2_inv_1
xout_cfg19 cfg19 cfg19_n_a vdd vss sg13g2_inv_1
xout_cfg20 cfg20 cfg20_n_a vdd vss sg13g2_inv_1
xout_cfg21 cfg21 cfg21_n_a vdd vss sg13g2_inv_1
xout_cfg22 cfg22 cfg22_n_a vdd vss sg13g2_inv_1
xout_cfg23 cfg23 cfg23_n_a vdd vss sg13g2_inv_1
xout_cfg24 cfg24 cfg24_n_a vdd vss sg13g2_inv_1
xout_cfg25 cfg25 cfg25_n_a vdd vss sg13g2_inv_1
xout_cfg26 cfg26 cfg26_n_a vdd vss sg13g2_inv_1
xout_cfg27 cfg27 cfg27_n_a vdd vss sg13g2_inv_1
xout_cfg28 cfg28 cfg28_n_a vdd vss sg13g2_inv_1
xout_cfg29 cfg29 cfg29_n_a vdd vss sg13g2_inv_1
xout_cfg30 cfg30 cfg30_n_a vdd vss sg13g2_inv_1
xout_cfg31 cfg31 cfg31_n_a vdd vss sg13g2_inv_1

* monitor outputs for the bench
amonitor
+ [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d random_valid_d alert_d]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 random_valid alert]
+ dac_monitor
.model dac_monitor dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.ends
