launch skew between the two injected edges on the core alone, mismatch samples

.include ../cells/auroraring_core.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* start through a real driver
vstart start_src 0 pulse(0 {vdd} 0.5n 50p 50p 10n 20n)
xrstart start_src start_r vss rppd w=0.5u l=2u
xdrive start start_r vdd vss sg13g2_buf_2
xwire_start_r start_r vss cparasitic c=1f
xwire_start start vss cparasitic c=2f

* all-zero configuration through the source impedance, one static tie for every bit
xrzero zero vss vss rppd w=0.5u l=2u
xwire_zero zero vss cparasitic c=2f

xcore start zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero tap vdd vss auroraring_core

* the counter's first clock gates on the tap, as on the dummy
xclock_p1 clock1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclock_n1 clock1 tap vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclock_p2 clock2 tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xclock_n2 clock2 tap vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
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
