fo4 delay of sg13g2_inv_1 and on-resistance of the stage transmission gate

vsupply vdd 0 {vdd}
vground vss 0 0

* input edges through a real driver
vstim stim 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)
xrstim stim stim_r vss rppd w=0.5u l=2u
xdrive drive stim_r vdd vss sg13g2_buf_1
xwire_drive drive vss cparasitic c=1f

* shaping inverter at fan-out four, the inverter under test and its four loads
xshape shaped drive vdd vss sg13g2_inv_1
xshape_load1 shape_out1 shaped vdd vss sg13g2_inv_1
xshape_load2 shape_out2 shaped vdd vss sg13g2_inv_1
xshape_load3 shape_out3 shaped vdd vss sg13g2_inv_1
xdut fo4 shaped vdd vss sg13g2_inv_1
xload1 load_out1 fo4 vdd vss sg13g2_inv_1
xload2 load_out2 fo4 vdd vss sg13g2_inv_1
xload3 load_out3 fo4 vdd vss sg13g2_inv_1
xload4 load_out4 fo4 vdd vss sg13g2_inv_1
xwire_shaped shaped vss cparasitic c=0.5f
xwire_fo4 fo4 vss cparasitic c=0.5f
xwire_shape_out1 shape_out1 vss cparasitic c=0.2f
xwire_shape_out2 shape_out2 vss cparasitic c=0.2f
xwire_shape_out3 shape_out3 vss cparasitic c=0.2f
xwire_load_out1 load_out1 vss cparasitic c=0.2f
xwire_load_out2 load_out2 vss cparasitic c=0.2f
xwire_load_out3 load_out3 vss cparasitic c=0.2f
xwire_load_out4 load_out4 vss cparasitic c=0.2f

* transmission gate of the stage at three levels, both sides forced
* The two sides of each copy are held 10 mV apart, so the gate's resistance at that level is
* read from the current.
xmid_n mid_a vdd mid_b vss sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
xmid_p mid_a vss mid_b vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.456p as=0.456p pd=2.78u ps=2.78u
vmid mid_b 0 {vdd/2}
vmid_delta mid_a mid_b 10m
xlow_n low_a vdd low_b vss sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
xlow_p low_a vss low_b vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.456p as=0.456p pd=2.78u ps=2.78u
vlow low_b 0 0.1
vlow_delta low_a low_b 10m
xhigh_n high_a vdd high_b vss sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
xhigh_p high_a vss high_b vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.456p as=0.456p pd=2.78u ps=2.78u
vhigh high_b 0 {vdd-0.11}
vhigh_delta high_a high_b 10m

.control
set num_threads=1
save vdd shaped fo4 vmid_delta#branch vlow_delta#branch vhigh_delta#branch
tran 1p 4.4n 0 10p
let half = v(vdd)[1]/2
meas tran fo4_rise trig v(shaped) val=$&half fall=2 targ v(fo4) val=$&half rise=2
meas tran fo4_fall trig v(shaped) val=$&half rise=2 targ v(fo4) val=$&half fall=2
if fo4_rise > 0 and fo4_rise < 1n and fo4_fall > 0 and fo4_fall < 1n
  let fo4_ps = (fo4_rise + fo4_fall)/2*1e12
  let fo4_rise_ps = fo4_rise*1e12
  let fo4_fall_ps = fo4_fall*1e12
  echo "fo4_rise_ps = $&fo4_rise_ps"
  echo "fo4_fall_ps = $&fo4_fall_ps"
  echo "fo4_ps = $&fo4_ps"
else
  echo "fo4 measure failed"
end

* resistance at mid-rail and 0.1 V inside each rail
op
let r_mid_kohm = 0.01/abs(i(vmid_delta))/1e3
let r_low_kohm = 0.01/abs(i(vlow_delta))/1e3
let r_high_kohm = 0.01/abs(i(vhigh_delta))/1e3
echo "tgate_mid_kohm = $&r_mid_kohm"
echo "tgate_low_kohm = $&r_low_kohm"
echo "tgate_high_kohm = $&r_high_kohm"
.endc

.end
