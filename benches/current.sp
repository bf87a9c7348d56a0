supply current of the whole circuit while racing
.include ../cells/auroraring.spice

* supplies and drivers
vdd vdd 0 {vdd}
vdrive drive 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk clk clk_source drive 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 11n 0 11.05n {vdd})
xreset rst_n reset_source drive 0 sg13g2_buf_1

* register writes, all-zero configuration
aregisters [reg_we reg_addr0 reg_addr1 reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5
+ reg_wdata6 reg_wdata7 reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14
+ reg_wdata15 reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31] registers
.model registers d_source(input_file="$ROOT/tests/cases/current_zero.registers")

xdut clk rst_n reg_we reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 random_valid alert vdd 0 auroraring

.control
set num_threads=1
save v(xdut.start) v(vdd) i(vdd)
tran 10p 46n 0 20p
let half = 0.5 * v(vdd)[0]
meas tran race_start when v(xdut.start)=$&half rise=1
let window_start = race_start + 2n
let window_stop = race_start + 12n
meas tran supply avg i(vdd) from=$&window_start to=$&window_stop
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
