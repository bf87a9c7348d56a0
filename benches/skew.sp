launch skew between the two injected edges, mismatch samples

.include ../cells/auroraring_core.spice
.include ../cells/auroraring_counter.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* start through a real driver
vstart start_src 0 pulse(0 {vdd} 0.5n 50p 50p 10n 20n)
xrstart start_src start_r vss rppd w=0.5u l=2u
xdrive start start_r vdd vss sg13g2_buf_2
xwire_start_r start_r vss cparasitic c=1f
xwire_start start vss cparasitic c=2f

* counter held clear, it only loads the tap
xrreset cnt_rst_n vss vss rppd w=0.5u l=2u
xwire_cnt_rst_n cnt_rst_n vss cparasitic c=1f

* all-zero configuration through the source impedance, one static tie for every bit
xrzero zero vss vss rppd w=0.5u l=2u
xwire_zero zero vss cparasitic c=2f

xcore start zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero tap vdd vss auroraring_core
xcount tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
xwire_tap tap vss cparasitic c=0.5f

* static pattern while start is low
* The run starts from these values (uic) in place of an operating point, which fails plain Newton
* here and then needs hundreds of iterations of gmin stepping (about 1,200 at ss_cold).
.ic v(xcore.n0)={vdd} v(xcore.n1)={0} v(xcore.n2)={vdd} v(xcore.n3)={0} v(xcore.n4)={vdd} v(xcore.n5)={0} v(xcore.n6)={vdd} v(xcore.n7)={0} v(xcore.n8)={vdd}
.ic v(xcore.n9)={vdd} v(xcore.n10)={0} v(xcore.n11)={vdd} v(xcore.n12)={0} v(xcore.n13)={vdd} v(xcore.n14)={0} v(xcore.n15)={vdd} v(xcore.n16)={0} v(xcore.n17)={vdd}

.control
set num_threads=1
save vdd xcore.n0 xcore.n9

* the run stops once both edges are launched, and 3 ns is a fallback only
stop when v(xcore.n0) < 0.2 when v(xcore.n9) < 0.2
tran 5p 3n 0 10p uic
let half = v(vdd)[1]/2
meas tran launch_a when v(xcore.n0)=$&half fall=1 td=0.4n
meas tran launch_b when v(xcore.n9)=$&half fall=1 td=0.4n
if launch_a > 0.5n and launch_b > 0.5n
  let skew = abs(launch_a - launch_b)*1e12
  let delay = (launch_a - 0.525n)*1e12
  echo "skew_ps = $&skew"
  echo "launch_delay_ps = $&delay"
else
  echo "skew: launch measure failed"
end
.endc

.end
