controller in d_cosim, manual mode, a counter that stops at 45

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../cells/auroraring_controller.spice

.param vdd=1.2
.temp 27

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and reset through the kit's resistor
vclock clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xrclock clk_src clk vss rppd w=0.5u l=2u
vreset rst_src 0 pwl(0 0 11n 0 11.05n {vdd})
xrreset rst_src rst_n vss rppd w=0.5u l=2u

* register writes: CFG_IN = 0xa5c3 at 27.5 ns, ENABLE and MANUAL at 32.5 ns
awrite [reg_we reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_wdata16 reg_wdata17 reg_wdata18 reg_wdata19 reg_wdata20 reg_wdata21 reg_wdata22 reg_wdata23
+ reg_wdata24 reg_wdata25 reg_wdata26 reg_wdata27 reg_wdata28 reg_wdata29 reg_wdata30 reg_wdata31]
+ writes
.model writes d_source input_file="$ROOT/tests/cases/cosim_smoke_writes.txt"

* synchronized count after the falling CLK edges: 7, 14, 14, 21, then 45 held until the clear reaches it
* START rises on the edge at 42.5 ns, and the reads from 52.5 ns on are compared. Two equal reads of 14
* must not stop the race, and three of 45 stop it on the edge at 82.5 ns.
vcount0 count_src0 0 pwl(0 0 50.15n 0 50.2n {vdd} 55.15n {vdd} 55.2n 0 65.15n 0 65.2n {vdd} 90.15n {vdd} 90.2n 0)
vcount1 count_src1 0 pwl(0 0 50.15n 0 50.2n {vdd} 65.15n {vdd} 65.2n 0)
vcount2 count_src2 0 pwl(0 0 50.15n 0 50.2n {vdd} 90.15n {vdd} 90.2n 0)
vcount3 count_src3 0 pwl(0 0 55.15n 0 55.2n {vdd} 65.15n {vdd} 65.2n 0 70.15n 0 70.2n {vdd} 90.15n {vdd} 90.2n 0)
vcount4 count_src4 0 pwl(0 0 65.15n 0 65.2n {vdd} 70.15n {vdd} 70.2n 0)
vcount5 count_src5 0 pwl(0 0 70.15n 0 70.2n {vdd} 90.15n {vdd} 90.2n 0)
vcount6 count_src6 0 0
vcount7 count_src7 0 0
vcount8 count_src8 0 0
xrcount0 count_src0 count_sync0 vss rppd w=0.5u l=2u
xrcount1 count_src1 count_sync1 vss rppd w=0.5u l=2u
xrcount2 count_src2 count_sync2 vss rppd w=0.5u l=2u
xrcount3 count_src3 count_sync3 vss rppd w=0.5u l=2u
xrcount4 count_src4 count_sync4 vss rppd w=0.5u l=2u
xrcount5 count_src5 count_sync5 vss rppd w=0.5u l=2u
xrcount6 count_src6 count_sync6 vss rppd w=0.5u l=2u
xrcount7 count_src7 count_sync7 vss rppd w=0.5u l=2u
xrcount8 count_src8 count_sync8 vss rppd w=0.5u l=2u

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

* loads: the core's start buffer, the counter's resets, one stage decoder a bit
xload_start start_load start vdd vss sg13g2_buf_2
xload_reset0 reset_load0 cnt_rst_n vdd vss sg13g2_buf_4
xload_reset1 reset_load1 cnt_rst_n vdd vss sg13g2_buf_4
xload_reset2 reset_load2 cnt_rst_n vdd vss sg13g2_buf_4
xwire_start start vss cparasitic c=3f
xwire_reset cnt_rst_n vss cparasitic c=5f
xwire_start_load start_load vss cparasitic c=1f
xwire_reset_load0 reset_load0 vss cparasitic c=1f
xwire_reset_load1 reset_load1 vss cparasitic c=1f
xwire_reset_load2 reset_load2 vss cparasitic c=1f
xwire_clk clk vss cparasitic c=2f
xwire_rst_n rst_n vss cparasitic c=2f

.control
set num_threads=1
save clk start cnt_rst_n random_valid alert count0 count1 count2 count3 count4 count5 count6 count7 count8
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
tran 10p 125n

let half = 0.6
let unset = -1
let start_rise1 = unset
let start_fall1 = unset
let start_rise2 = unset
let reset_fall1 = unset
let reset_rise2 = unset
let valid_rise1 = unset
let valid_fall1 = unset
let valid_rise2 = unset
meas tran start_rise1 when v(start)=0.6 rise=1
meas tran start_fall1 when v(start)=0.6 fall=1
meas tran start_rise2 when v(start)=0.6 rise=2
meas tran reset_fall1 when v(cnt_rst_n)=0.6 fall=1
meas tran reset_rise2 when v(cnt_rst_n)=0.6 rise=2
meas tran valid_rise1 when v(random_valid)=0.6 rise=1
meas tran valid_fall1 when v(random_valid)=0.6 fall=1
meas tran valid_rise2 when v(random_valid)=0.6 rise=2
meas tran clock_edge when v(clk)=0.6 rise=9

* count read where the first RANDOM_VALID falls, CFG midway through the first race
let count_word = 0
let cfg_word = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let level = unset
  meas tran level find v(count$bit) when v(random_valid)=0.6 fall=1
  if level < 0
    echo "count bit $bit not measured"
    let count_word = -1e6
  end
  let count_word = count_word + (level gt half) * 2^$bit
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = unset
  meas tran level find v(cfg$bit) at=65n
  if level < 0
    echo "cfg bit $bit not measured"
    let cfg_word = -1e6
  end
  let cfg_word = cfg_word + (level gt half) * 2^$bit
end

if start_rise1 > 0 and start_fall1 > 0 and start_rise2 > 0 and reset_fall1 > 0 and reset_rise2 > 0 and valid_rise1 > 0 and valid_fall1 > 0 and valid_rise2 > 0
  let start_rise1_ns = start_rise1 * 1e9
  let start_fall1_ns = start_fall1 * 1e9
  let reset_fall1_ns = reset_fall1 * 1e9
  let reset_rise2_ns = reset_rise2 * 1e9
  let start_rise2_ns = start_rise2 * 1e9
  let valid_rise1_ns = valid_rise1 * 1e9
  let valid_rise2_ns = valid_rise2 * 1e9
  let clock_to_start_ps = (start_rise1 - clock_edge) * 1e12
  print start_rise1_ns start_fall1_ns reset_fall1_ns reset_rise2_ns start_rise2_ns valid_rise1_ns valid_rise2_ns clock_to_start_ps
else
  echo "an edge of START, CNT_RST_N or RANDOM_VALID was not found"
end
print count_word cfg_word
.endc

.end
