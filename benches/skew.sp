launch skew between the two injected edges, mismatch samples

.include ../cells/auroraring_core.spice
.include ../cells/auroraring_counter.spice

* statistical device models for the mismatch samples
.param mc_mm_switch=1

vsupply vdd 0 {vdd}
vground vss 0 0

* start through a real driver
vstart start_src 0 pulse(0 {vdd} 0.5n 50p 50p 200n 400n)
xrstart start_src start_r vss rppd w=0.5u l=2u
xdrive start start_r vdd vss sg13g2_buf_2
xwire_start_r start_r vss cparasitic c=1f
xwire_start start vss cparasitic c=2f

* counter held in reset, it only loads the tap
xrreset cnt_rst_n vss vss rppd w=0.5u l=2u
xwire_cnt_rst_n cnt_rst_n vss cparasitic c=1f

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

xcore start zero0 zero1 zero2 zero3 zero4 zero5 zero6 zero7 zero8 zero9 zero10 zero11 zero12 zero13 zero14 zero15 zero16 zero17 zero18 zero19 zero20 zero21 zero22 zero23 zero24 zero25 zero26 zero27 zero28 zero29 zero30 zero31 tap vdd vss auroraring_core
xcount tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
xwire_tap tap vss cparasitic c=0.5f

* static pattern while start is low, a hint that spares the operating point its source stepping
.nodeset v(xcore.n0)={vdd} v(xcore.n1)={0} v(xcore.n2)={vdd} v(xcore.n3)={0} v(xcore.n4)={vdd} v(xcore.n5)={0} v(xcore.n6)={vdd} v(xcore.n7)={0} v(xcore.n8)={vdd} v(xcore.n9)={0} v(xcore.n10)={vdd} v(xcore.n11)={0} v(xcore.n12)={vdd} v(xcore.n13)={0} v(xcore.n14)={vdd} v(xcore.n15)={0} v(xcore.n16)={vdd} v(xcore.n17)={0}

.control
set num_threads=1
save vdd xcore.n0 xcore.n9
tran 2p 1.2n
let half = v(vdd)[1]/2
meas tran launch_a when v(xcore.n0)=$&half fall=1
meas tran launch_b when v(xcore.n9)=$&half fall=1
if launch_a > 0.5n and launch_b > 0.5n
  let skew = abs(launch_a - launch_b)*1e12
  let delay = (launch_a - 0.5n)*1e12
  echo "skew_ps = $&skew"
  echo "launch_delay_ps = $&delay"
else
  echo "skew: launch measure failed"
end
.endc

.end
