ring frequency, two edges racing, all-zero and tuned configurations

.include ../cells/auroraring_core.spice
.include ../cells/auroraring_counter.spice
.include ../tests/cases/cfg_tuned_stand_in.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* start through a real driver, one per core
vstart start_src 0 pulse(0 {vdd} 1n 50p 50p 200n 400n)
xrstart start_src start_r vss rppd w=0.5u l=2u
xdrive_zero start_zero start_r vdd vss sg13g2_buf_2
xdrive_tuned start_tuned start_r vdd vss sg13g2_buf_2
xwire_start_r start_r vss cparasitic c=1f
xwire_start_zero start_zero vss cparasitic c=2f
xwire_start_tuned start_tuned vss cparasitic c=2f

* counter reset released before the race
vreset reset_src 0 pulse(0 {vdd} 0.5n 50p 50p 400n 800n)
xrreset reset_src reset_r vss rppd w=0.5u l=2u
xdrive_reset cnt_rst_n reset_r vdd vss sg13g2_buf_2
xwire_reset_r reset_r vss cparasitic c=1f
xwire_cnt_rst_n cnt_rst_n vss cparasitic c=2f

* all-zero configuration through the source impedance
xrzero0 zero0 vss vss rppd w=0.5u l=2u
xrzero1 zero1 vss vss rppd w=0.5u l=2u
xrzero2 zero2 vss vss rppd w=0.5u l=2u
xrzero3 zero3 vss vss rppd w=0.5u l=2u
xrzero4 zero4 vss vss rppd w=0.5u l=2u
xrzero5 zero5 vss vss rppd w=0.5u l=2u
xrzero6 zero6 vss vss rppd w=0.5u l=2u
xrzero7 zero7 vss vss rppd w=0.5u l=2u
xrzero8 zero8 vss vss rppd w=0.5u l=2u
xrzero9 zero9 vss vss rppd w=0.5u l=2u
xrzero10 zero10 vss vss rppd w=0.5u l=2u
xrzero11 zero11 vss vss rppd w=0.5u l=2u
xrzero12 zero12 vss vss rppd w=0.5u l=2u
xrzero13 zero13 vss vss rppd w=0.5u l=2u
xrzero14 zero14 vss vss rppd w=0.5u l=2u
xrzero15 zero15 vss vss rppd w=0.5u l=2u
xrzero16 zero16 vss vss rppd w=0.5u l=2u
xrzero17 zero17 vss vss rppd w=0.5u l=2u
xrzero18 zero18 vss vss rppd w=0.5u l=2u
xrzero19 zero19 vss vss rppd w=0.5u l=2u
xrzero20 zero20 vss vss rppd w=0.5u l=2u
xrzero21 zero21 vss vss rppd w=0.5u l=2u
xrzero22 zero22 vss vss rppd w=0.5u l=2u
xrzero23 zero23 vss vss rppd w=0.5u l=2u
xrzero24 zero24 vss vss rppd w=0.5u l=2u
xrzero25 zero25 vss vss rppd w=0.5u l=2u
xrzero26 zero26 vss vss rppd w=0.5u l=2u
xrzero27 zero27 vss vss rppd w=0.5u l=2u
xrzero28 zero28 vss vss rppd w=0.5u l=2u
xrzero29 zero29 vss vss rppd w=0.5u l=2u
xrzero30 zero30 vss vss rppd w=0.5u l=2u
xrzero31 zero31 vss vss rppd w=0.5u l=2u

* tuned configuration through the source impedance
vtuned0 tuned_src0 0 {cfg_tuned0*vdd}
xrtuned0 tuned_src0 tuned0 vss rppd w=0.5u l=2u
vtuned1 tuned_src1 0 {cfg_tuned1*vdd}
xrtuned1 tuned_src1 tuned1 vss rppd w=0.5u l=2u
vtuned2 tuned_src2 0 {cfg_tuned2*vdd}
xrtuned2 tuned_src2 tuned2 vss rppd w=0.5u l=2u
vtuned3 tuned_src3 0 {cfg_tuned3*vdd}
xrtuned3 tuned_src3 tuned3 vss rppd w=0.5u l=2u
vtuned4 tuned_src4 0 {cfg_tuned4*vdd}
xrtuned4 tuned_src4 tuned4 vss rppd w=0.5u l=2u
vtuned5 tuned_src5 0 {cfg_tuned5*vdd}
xrtuned5 tuned_src5 tuned5 vss rppd w=0.5u l=2u
vtuned6 tuned_src6 0 {cfg_tuned6*vdd}
xrtuned6 tuned_src6 tuned6 vss rppd w=0.5u l=2u
vtuned7 tuned_src7 0 {cfg_tuned7*vdd}
xrtuned7 tuned_src7 tuned7 vss rppd w=0.5u l=2u
vtuned8 tuned_src8 0 {cfg_tuned8*vdd}
xrtuned8 tuned_src8 tuned8 vss rppd w=0.5u l=2u
vtuned9 tuned_src9 0 {cfg_tuned9*vdd}
xrtuned9 tuned_src9 tuned9 vss rppd w=0.5u l=2u
vtuned10 tuned_src10 0 {cfg_tuned10*vdd}
xrtuned10 tuned_src10 tuned10 vss rppd w=0.5u l=2u
vtuned11 tuned_src11 0 {cfg_tuned11*vdd}
xrtuned11 tuned_src11 tuned11 vss rppd w=0.5u l=2u
vtuned12 tuned_src12 0 {cfg_tuned12*vdd}
xrtuned12 tuned_src12 tuned12 vss rppd w=0.5u l=2u
vtuned13 tuned_src13 0 {cfg_tuned13*vdd}
xrtuned13 tuned_src13 tuned13 vss rppd w=0.5u l=2u
vtuned14 tuned_src14 0 {cfg_tuned14*vdd}
xrtuned14 tuned_src14 tuned14 vss rppd w=0.5u l=2u
vtuned15 tuned_src15 0 {cfg_tuned15*vdd}
xrtuned15 tuned_src15 tuned15 vss rppd w=0.5u l=2u
vtuned16 tuned_src16 0 {cfg_tuned16*vdd}
xrtuned16 tuned_src16 tuned16 vss rppd w=0.5u l=2u
vtuned17 tuned_src17 0 {cfg_tuned17*vdd}
xrtuned17 tuned_src17 tuned17 vss rppd w=0.5u l=2u
vtuned18 tuned_src18 0 {cfg_tuned18*vdd}
xrtuned18 tuned_src18 tuned18 vss rppd w=0.5u l=2u
vtuned19 tuned_src19 0 {cfg_tuned19*vdd}
xrtuned19 tuned_src19 tuned19 vss rppd w=0.5u l=2u
vtuned20 tuned_src20 0 {cfg_tuned20*vdd}
xrtuned20 tuned_src20 tuned20 vss rppd w=0.5u l=2u
vtuned21 tuned_src21 0 {cfg_tuned21*vdd}
xrtuned21 tuned_src21 tuned21 vss rppd w=0.5u l=2u
vtuned22 tuned_src22 0 {cfg_tuned22*vdd}
xrtuned22 tuned_src22 tuned22 vss rppd w=0.5u l=2u
vtuned23 tuned_src23 0 {cfg_tuned23*vdd}
xrtuned23 tuned_src23 tuned23 vss rppd w=0.5u l=2u
vtuned24 tuned_src24 0 {cfg_tuned24*vdd}
xrtuned24 tuned_src24 tuned24 vss rppd w=0.5u l=2u
vtuned25 tuned_src25 0 {cfg_tuned25*vdd}
xrtuned25 tuned_src25 tuned25 vss rppd w=0.5u l=2u
vtuned26 tuned_src26 0 {cfg_tuned26*vdd}
xrtuned26 tuned_src26 tuned26 vss rppd w=0.5u l=2u
vtuned27 tuned_src27 0 {cfg_tuned27*vdd}
xrtuned27 tuned_src27 tuned27 vss rppd w=0.5u l=2u
vtuned28 tuned_src28 0 {cfg_tuned28*vdd}
xrtuned28 tuned_src28 tuned28 vss rppd w=0.5u l=2u
vtuned29 tuned_src29 0 {cfg_tuned29*vdd}
xrtuned29 tuned_src29 tuned29 vss rppd w=0.5u l=2u
vtuned30 tuned_src30 0 {cfg_tuned30*vdd}
xrtuned30 tuned_src30 tuned30 vss rppd w=0.5u l=2u
vtuned31 tuned_src31 0 {cfg_tuned31*vdd}
xrtuned31 tuned_src31 tuned31 vss rppd w=0.5u l=2u

* cores, each tap loaded by its counter
xzero start_zero zero0 zero1 zero2 zero3 zero4 zero5 zero6 zero7 zero8 zero9 zero10 zero11 zero12 zero13 zero14 zero15 zero16 zero17 zero18 zero19 zero20 zero21 zero22 zero23 zero24 zero25 zero26 zero27 zero28 zero29 zero30 zero31 tap_zero vdd vss auroraring_core
xtuned start_tuned tuned0 tuned1 tuned2 tuned3 tuned4 tuned5 tuned6 tuned7 tuned8 tuned9 tuned10 tuned11 tuned12 tuned13 tuned14 tuned15 tuned16 tuned17 tuned18 tuned19 tuned20 tuned21 tuned22 tuned23 tuned24 tuned25 tuned26 tuned27 tuned28 tuned29 tuned30 tuned31 tap_tuned vdd vss auroraring_core
xcount_zero tap_zero cnt_rst_n qz0 qz1 qz2 qz3 qz4 qz5 qz6 qz7 qz8 vdd vss auroraring_counter
xcount_tuned tap_tuned cnt_rst_n qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 vdd vss auroraring_counter
xwire_tap_zero tap_zero vss cparasitic c=0.5f
xwire_tap_tuned tap_tuned vss cparasitic c=0.5f

* static pattern while start is low, a hint that spares the operating point its source stepping
.nodeset v(xzero.n0)={vdd} v(xzero.n1)={0} v(xzero.n2)={vdd} v(xzero.n3)={0} v(xzero.n4)={vdd} v(xzero.n5)={0} v(xzero.n6)={vdd} v(xzero.n7)={0} v(xzero.n8)={vdd} v(xzero.n9)={0} v(xzero.n10)={vdd} v(xzero.n11)={0} v(xzero.n12)={vdd} v(xzero.n13)={0} v(xzero.n14)={vdd} v(xzero.n15)={0} v(xzero.n16)={vdd} v(xzero.n17)={0}
.nodeset v(xtuned.n0)={vdd} v(xtuned.n1)={0} v(xtuned.n2)={vdd} v(xtuned.n3)={0} v(xtuned.n4)={vdd} v(xtuned.n5)={0} v(xtuned.n6)={vdd} v(xtuned.n7)={0} v(xtuned.n8)={vdd} v(xtuned.n9)={0} v(xtuned.n10)={vdd} v(xtuned.n11)={0} v(xtuned.n12)={vdd} v(xtuned.n13)={0} v(xtuned.n14)={vdd} v(xtuned.n15)={0} v(xtuned.n16)={vdd} v(xtuned.n17)={0}

.control
set num_threads=1
save vdd xzero.n4 xtuned.n4 xzero.n17 xzero.n0
tran 10p 36n
let half = v(vdd)[1]/2
* revolutions two to five after launch, before the edges close in
meas tran zero_first when v(xzero.n4)=$&half rise=2
meas tran zero_last when v(xzero.n4)=$&half rise=5
meas tran tuned_first when v(xtuned.n4)=$&half rise=2
meas tran tuned_last when v(xtuned.n4)=$&half rise=5
meas tran nand_rise trig v(xzero.n17) val=$&half fall=2 targ v(xzero.n0) val=$&half rise=2
meas tran nand_fall trig v(xzero.n17) val=$&half rise=2 targ v(xzero.n0) val=$&half fall=3
if zero_last > zero_first and zero_first > 0
  let f_zero = 3/(zero_last - zero_first)/1e6
  echo "f_zero_mhz = $&f_zero"
else
  echo "race zero: measure failed"
end
if tuned_last > tuned_first and tuned_first > 0
  let f_tuned = 3/(tuned_last - tuned_first)/1e6
  echo "f_tuned_mhz = $&f_tuned"
else
  echo "race tuned: measure failed"
end
if nand_rise > 0 and nand_fall > 0
  let nand_rise_ps = nand_rise*1e12
  let nand_fall_ps = nand_fall*1e12
  echo "nand_rise_ps = $&nand_rise_ps"
  echo "nand_fall_ps = $&nand_fall_ps"
end
.endc

.end
