ring frequency, two edges racing, all-zero and tuned configurations

* python3 -m auroraring.race runs this deck in its run folder, where race_setting.spice holds the corner's
* models, the netlist, the kit's cells and the tuned configuration cfg_tuned0 to cfg_tuned31 of this sample.
.include race_setting.spice

* core first, so that the kit draws its mismatch as in the model bench, then the counter on its tap
xcore start cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 tap vdd vss auroraring_core
xcount tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
xwire_tap tap vss cparasitic c=0.5f

* 0 for the all-zero configuration, 1 for the tuned one
.param tuned=0

vsupply vdd 0 {vdd}
vground vss 0 0

* start through a real driver
vstart start_src 0 pulse(0 {vdd} 0.5n 50p 50p 100n 200n)
xrstart start_src start_r vss rppd w=0.5u l=2u
xdrive_start start start_r vdd vss sg13g2_buf_2
xwire_start_r start_r vss cparasitic c=1f
xwire_start start vss cparasitic c=2f

* counter cleared from the start, released before start
vreset reset_src 0 pulse(0 {vdd} 0.3n 50p 50p 100n 200n)
xrreset reset_src reset_r vss rppd w=0.5u l=2u
xdrive_reset cnt_rst_n reset_r vdd vss sg13g2_buf_2
xwire_reset_r reset_r vss cparasitic c=1f
xwire_cnt_rst_n cnt_rst_n vss cparasitic c=2f

* configuration through the source impedance
vcfg0 cfg_src0 0 {tuned*cfg_tuned0*vdd}
xrcfg0 cfg_src0 cfg0 vss rppd w=0.5u l=2u
vcfg1 cfg_src1 0 {tuned*cfg_tuned1*vdd}
xrcfg1 cfg_src1 cfg1 vss rppd w=0.5u l=2u
vcfg2 cfg_src2 0 {tuned*cfg_tuned2*vdd}
xrcfg2 cfg_src2 cfg2 vss rppd w=0.5u l=2u
vcfg3 cfg_src3 0 {tuned*cfg_tuned3*vdd}
xrcfg3 cfg_src3 cfg3 vss rppd w=0.5u l=2u
vcfg4 cfg_src4 0 {tuned*cfg_tuned4*vdd}
xrcfg4 cfg_src4 cfg4 vss rppd w=0.5u l=2u
vcfg5 cfg_src5 0 {tuned*cfg_tuned5*vdd}
xrcfg5 cfg_src5 cfg5 vss rppd w=0.5u l=2u
vcfg6 cfg_src6 0 {tuned*cfg_tuned6*vdd}
xrcfg6 cfg_src6 cfg6 vss rppd w=0.5u l=2u
vcfg7 cfg_src7 0 {tuned*cfg_tuned7*vdd}
xrcfg7 cfg_src7 cfg7 vss rppd w=0.5u l=2u
vcfg8 cfg_src8 0 {tuned*cfg_tuned8*vdd}
xrcfg8 cfg_src8 cfg8 vss rppd w=0.5u l=2u
vcfg9 cfg_src9 0 {tuned*cfg_tuned9*vdd}
xrcfg9 cfg_src9 cfg9 vss rppd w=0.5u l=2u
vcfg10 cfg_src10 0 {tuned*cfg_tuned10*vdd}
xrcfg10 cfg_src10 cfg10 vss rppd w=0.5u l=2u
vcfg11 cfg_src11 0 {tuned*cfg_tuned11*vdd}
xrcfg11 cfg_src11 cfg11 vss rppd w=0.5u l=2u
vcfg12 cfg_src12 0 {tuned*cfg_tuned12*vdd}
xrcfg12 cfg_src12 cfg12 vss rppd w=0.5u l=2u
vcfg13 cfg_src13 0 {tuned*cfg_tuned13*vdd}
xrcfg13 cfg_src13 cfg13 vss rppd w=0.5u l=2u
vcfg14 cfg_src14 0 {tuned*cfg_tuned14*vdd}
xrcfg14 cfg_src14 cfg14 vss rppd w=0.5u l=2u
vcfg15 cfg_src15 0 {tuned*cfg_tuned15*vdd}
xrcfg15 cfg_src15 cfg15 vss rppd w=0.5u l=2u
vcfg16 cfg_src16 0 {tuned*cfg_tuned16*vdd}
xrcfg16 cfg_src16 cfg16 vss rppd w=0.5u l=2u
vcfg17 cfg_src17 0 {tuned*cfg_tuned17*vdd}
xrcfg17 cfg_src17 cfg17 vss rppd w=0.5u l=2u
vcfg18 cfg_src18 0 {tuned*cfg_tuned18*vdd}
xrcfg18 cfg_src18 cfg18 vss rppd w=0.5u l=2u
vcfg19 cfg_src19 0 {tuned*cfg_tuned19*vdd}
xrcfg19 cfg_src19 cfg19 vss rppd w=0.5u l=2u
vcfg20 cfg_src20 0 {tuned*cfg_tuned20*vdd}
xrcfg20 cfg_src20 cfg20 vss rppd w=0.5u l=2u
vcfg21 cfg_src21 0 {tuned*cfg_tuned21*vdd}
xrcfg21 cfg_src21 cfg21 vss rppd w=0.5u l=2u
vcfg22 cfg_src22 0 {tuned*cfg_tuned22*vdd}
xrcfg22 cfg_src22 cfg22 vss rppd w=0.5u l=2u
vcfg23 cfg_src23 0 {tuned*cfg_tuned23*vdd}
xrcfg23 cfg_src23 cfg23 vss rppd w=0.5u l=2u
vcfg24 cfg_src24 0 {tuned*cfg_tuned24*vdd}
xrcfg24 cfg_src24 cfg24 vss rppd w=0.5u l=2u
vcfg25 cfg_src25 0 {tuned*cfg_tuned25*vdd}
xrcfg25 cfg_src25 cfg25 vss rppd w=0.5u l=2u
vcfg26 cfg_src26 0 {tuned*cfg_tuned26*vdd}
xrcfg26 cfg_src26 cfg26 vss rppd w=0.5u l=2u
vcfg27 cfg_src27 0 {tuned*cfg_tuned27*vdd}
xrcfg27 cfg_src27 cfg27 vss rppd w=0.5u l=2u
vcfg28 cfg_src28 0 {tuned*cfg_tuned28*vdd}
xrcfg28 cfg_src28 cfg28 vss rppd w=0.5u l=2u
vcfg29 cfg_src29 0 {tuned*cfg_tuned29*vdd}
xrcfg29 cfg_src29 cfg29 vss rppd w=0.5u l=2u
vcfg30 cfg_src30 0 {tuned*cfg_tuned30*vdd}
xrcfg30 cfg_src30 cfg30 vss rppd w=0.5u l=2u
vcfg31 cfg_src31 0 {tuned*cfg_tuned31*vdd}
xrcfg31 cfg_src31 cfg31 vss rppd w=0.5u l=2u

* the kit's wiring factor of the corner on each ring node's extracted wiring, third race only
* The extracted capacitors are plain elements that are not scaled at cap wcs or bcs, so the third race
* adds a kit capacitor of (cap_cpara - 1) times the node's wiring as read by python3 -m auroraring.wiring.
.param capscale=0
vfactor cap_factor 0 {cap_cpara}
.param wire0=4.49f wire1=3.2f wire2=3.2f wire3=3.2f wire4=4.847f wire5=3.2f wire6=3.2f wire7=3.2f wire8=4.699f wire9=4.437f wire10=3.2f wire11=3.2f wire12=3.2f wire13=4.872f wire14=3.2f wire15=3.2f wire16=3.2f wire17=4.692f
xscale0 xcore.n0 vss cparasitic c={capscale*(1-1/cap_cpara)*wire0}
xscale1 xcore.n1 vss cparasitic c={capscale*(1-1/cap_cpara)*wire1}
xscale2 xcore.n2 vss cparasitic c={capscale*(1-1/cap_cpara)*wire2}
xscale3 xcore.n3 vss cparasitic c={capscale*(1-1/cap_cpara)*wire3}
xscale4 xcore.n4 vss cparasitic c={capscale*(1-1/cap_cpara)*wire4}
xscale5 xcore.n5 vss cparasitic c={capscale*(1-1/cap_cpara)*wire5}
xscale6 xcore.n6 vss cparasitic c={capscale*(1-1/cap_cpara)*wire6}
xscale7 xcore.n7 vss cparasitic c={capscale*(1-1/cap_cpara)*wire7}
xscale8 xcore.n8 vss cparasitic c={capscale*(1-1/cap_cpara)*wire8}
xscale9 xcore.n9 vss cparasitic c={capscale*(1-1/cap_cpara)*wire9}
xscale10 xcore.n10 vss cparasitic c={capscale*(1-1/cap_cpara)*wire10}
xscale11 xcore.n11 vss cparasitic c={capscale*(1-1/cap_cpara)*wire11}
xscale12 xcore.n12 vss cparasitic c={capscale*(1-1/cap_cpara)*wire12}
xscale13 xcore.n13 vss cparasitic c={capscale*(1-1/cap_cpara)*wire13}
xscale14 xcore.n14 vss cparasitic c={capscale*(1-1/cap_cpara)*wire14}
xscale15 xcore.n15 vss cparasitic c={capscale*(1-1/cap_cpara)*wire15}
xscale16 xcore.n16 vss cparasitic c={capscale*(1-1/cap_cpara)*wire16}
xscale17 xcore.n17 vss cparasitic c={capscale*(1-1/cap_cpara)*wire17}

* static pattern while start is low
* Each race starts from these values (uic) in place of an operating point, which fails plain Newton
* here and then needs hundreds of iterations of gmin stepping (about 1,200 at ss_cold).
.ic v(xcore.n0)={vdd} v(xcore.n1)={0} v(xcore.n2)={vdd} v(xcore.n3)={0} v(xcore.n4)={vdd} v(xcore.n5)={0} v(xcore.n6)={vdd} v(xcore.n7)={0} v(xcore.n8)={vdd}
.ic v(xcore.n9)={vdd} v(xcore.n10)={0} v(xcore.n11)={vdd} v(xcore.n12)={0} v(xcore.n13)={vdd} v(xcore.n14)={0} v(xcore.n15)={vdd} v(xcore.n16)={0} v(xcore.n17)={vdd}

.control
set num_threads=1
* the mismatch draws of the core's end devices
save vdd cap_factor xcore.n4 xcore.n17 xcore.n0 q2 start

* Each race stops at the fourth count, just after the fourth tap rise, and 40 ns is a fallback
* only. The start condition masks the counter outputs, which spike at the first step of a uic run.
* Every tap rise after start belongs to edge B, so rises 1 to 4 span three whole revolutions.
stop when v(q2) > 0.5 when v(start) > 0.9
tran 10p 40n 0 20p uic
let half = v(vdd)[1]/2
meas tran zero_first when v(xcore.n4)=$&half rise=1 td=0.5n
meas tran zero_last when v(xcore.n4)=$&half rise=4 td=0.5n
meas tran nand_rise trig v(xcore.n17) val=$&half fall=1 td=0.5n targ v(xcore.n0) val=$&half rise=1 td=0.5n
meas tran nand_fall trig v(xcore.n17) val=$&half rise=1 td=0.5n targ v(xcore.n0) val=$&half fall=2 td=0.5n
if zero_first > 0.5n and zero_last > zero_first
  let f_zero = 3/(zero_last - zero_first)/1e6
  echo "f_zero_mhz = $&f_zero"
  set zero_mhz = $&f_zero
else
  echo "race zero: measure failed"
end
if nand_rise > 0 and nand_rise < 1n and nand_fall > 0 and nand_fall < 1n
  let nand_rise_ps = nand_rise*1e12
  let nand_fall_ps = nand_fall*1e12
  echo "nand_rise_ps = $&nand_rise_ps"
  echo "nand_fall_ps = $&nand_fall_ps"
end

alterparam tuned=1
reset
delete all
stop when v(q2) > 0.5 when v(start) > 0.9
tran 10p 40n 0 20p uic
let half = v(vdd)[1]/2
meas tran tuned_first when v(xcore.n4)=$&half rise=1 td=0.5n
meas tran tuned_last when v(xcore.n4)=$&half rise=4 td=0.5n
if tuned_first > 0.5n and tuned_last > tuned_first
  let f_tuned = 3/(tuned_last - tuned_first)/1e6
  echo "f_tuned_mhz = $&f_tuned"
else
  echo "race tuned: measure failed"
end

* where the kit's factor is 1 the third race would repeat the first, so its figure is the first's
let factor = v(cap_factor)[0]
if abs(factor - 1) < 1e-6
  echo "f_zero_capscaled_mhz = $zero_mhz"
else
  alterparam tuned=0
  alterparam capscale=1
  reset
  delete all
  stop when v(q2) > 0.5 when v(start) > 0.9
  tran 10p 40n 0 20p uic
  let half = v(vdd)[1]/2
  meas tran scaled_first when v(xcore.n4)=$&half rise=1 td=0.5n
  meas tran scaled_last when v(xcore.n4)=$&half rise=4 td=0.5n
  if scaled_first > 0.5n and scaled_last > scaled_first
    let f_scaled = 3/(scaled_last - scaled_first)/1e6
    echo "f_zero_capscaled_mhz = $&f_scaled"
  else
    echo "race capscaled: measure failed"
  end
end
.endc

.end
