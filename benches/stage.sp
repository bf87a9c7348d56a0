one tunable stage between two stages, each inverter choice

.include ../cells/auroraring_stage.spice

* The stage netlist carries no wire loads since the core is drawn. The ring nodes below take the 3.2 fF
* of a stage-to-stage node of the extracted core; its inverter output nodes, which the stage here
* leaves bare, carry about 3.4 fF there.

vsupply vdd 0 {vdd}
vground vss 0 0

* input edges through a real driver for each chain
vstim stim 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)
xrstim stim stim_r vss rppd w=0.5u l=2u
xdrive0 drive0 stim_r vdd vss sg13g2_buf_1
xdrive1 drive1 stim_r vdd vss sg13g2_buf_1
xdrive2 drive2 stim_r vdd vss sg13g2_buf_1
xdrive3 drive3 stim_r vdd vss sg13g2_buf_1
xwire_drive0 drive0 vss cparasitic c=1f
xwire_drive1 drive1 vss cparasitic c=1f
xwire_drive2 drive2 vss cparasitic c=1f
xwire_drive3 drive3 vss cparasitic c=1f

* select levels through a source impedance
xrlow sel_low vss vss rppd w=0.5u l=2u
xrhigh sel_high vdd vss rppd w=0.5u l=2u
xwire_sel_low sel_low vss cparasitic c=1f
xwire_sel_high sel_high vss cparasitic c=1f

* inverter 0 in every stage: driver stage, stage under test, load stage and its own load
xfirst0 drive0 c0_1 sel_low sel_low vdd vss auroraring_stage
xdut0 c0_1 c0_2 sel_low sel_low vdd vss auroraring_stage
xload0 c0_2 c0_3 sel_low sel_low vdd vss auroraring_stage
xlast0 c0_3 c0_4 sel_low sel_low vdd vss auroraring_stage
xwire_c0_1 c0_1 vss cparasitic c=3.2f
xwire_c0_2 c0_2 vss cparasitic c=3.2f
xwire_c0_3 c0_3 vss cparasitic c=3.2f
xwire_c0_4 c0_4 vss cparasitic c=3.2f

* inverter 1 in every stage: driver stage, stage under test, load stage and its own load
xfirst1 drive1 c1_1 sel_high sel_low vdd vss auroraring_stage
xdut1 c1_1 c1_2 sel_high sel_low vdd vss auroraring_stage
xload1 c1_2 c1_3 sel_high sel_low vdd vss auroraring_stage
xlast1 c1_3 c1_4 sel_high sel_low vdd vss auroraring_stage
xwire_c1_1 c1_1 vss cparasitic c=3.2f
xwire_c1_2 c1_2 vss cparasitic c=3.2f
xwire_c1_3 c1_3 vss cparasitic c=3.2f
xwire_c1_4 c1_4 vss cparasitic c=3.2f

* inverter 2 in every stage: driver stage, stage under test, load stage and its own load
xfirst2 drive2 c2_1 sel_low sel_high vdd vss auroraring_stage
xdut2 c2_1 c2_2 sel_low sel_high vdd vss auroraring_stage
xload2 c2_2 c2_3 sel_low sel_high vdd vss auroraring_stage
xlast2 c2_3 c2_4 sel_low sel_high vdd vss auroraring_stage
xwire_c2_1 c2_1 vss cparasitic c=3.2f
xwire_c2_2 c2_2 vss cparasitic c=3.2f
xwire_c2_3 c2_3 vss cparasitic c=3.2f
xwire_c2_4 c2_4 vss cparasitic c=3.2f

* inverter 3 in every stage: driver stage, stage under test, load stage and its own load
xfirst3 drive3 c3_1 sel_high sel_high vdd vss auroraring_stage
xdut3 c3_1 c3_2 sel_high sel_high vdd vss auroraring_stage
xload3 c3_2 c3_3 sel_high sel_high vdd vss auroraring_stage
xlast3 c3_3 c3_4 sel_high sel_high vdd vss auroraring_stage
xwire_c3_1 c3_1 vss cparasitic c=3.2f
xwire_c3_2 c3_2 vss cparasitic c=3.2f
xwire_c3_3 c3_3 vss cparasitic c=3.2f
xwire_c3_4 c3_4 vss cparasitic c=3.2f

.control
set num_threads=1
save vdd c0_1 c0_2 c1_1 c1_2 c2_1 c2_2 c3_1 c3_2
tran 1p 4.4n 0 10p
let half = v(vdd)[1]/2
let worst_ps = 0
let sum_ps = 0
let failed = 0
meas tran rise0 trig v(c0_1) val=$&half fall=2 targ v(c0_2) val=$&half rise=2
meas tran fall0 trig v(c0_1) val=$&half rise=2 targ v(c0_2) val=$&half fall=2
meas tran rise1 trig v(c1_1) val=$&half fall=2 targ v(c1_2) val=$&half rise=2
meas tran fall1 trig v(c1_1) val=$&half rise=2 targ v(c1_2) val=$&half fall=2
meas tran rise2 trig v(c2_1) val=$&half fall=2 targ v(c2_2) val=$&half rise=2
meas tran fall2 trig v(c2_1) val=$&half rise=2 targ v(c2_2) val=$&half fall=2
meas tran rise3 trig v(c3_1) val=$&half fall=2 targ v(c3_2) val=$&half rise=2
meas tran fall3 trig v(c3_1) val=$&half rise=2 targ v(c3_2) val=$&half fall=2

* each delay is checked against a sane window before it is printed
if rise0 > 0 and rise0 < 1n and fall0 > 0 and fall0 < 1n
  let rise_ps = rise0*1e12
  let fall_ps = fall0*1e12
  echo "tpd_rise0_ps = $&rise_ps"
  echo "tpd_fall0_ps = $&fall_ps"
  let sum_ps = sum_ps + rise_ps + fall_ps
  if rise_ps > worst_ps
    let worst_ps = rise_ps
  end
  if fall_ps > worst_ps
    let worst_ps = fall_ps
  end
else
  echo "stage measure failed for inverter 0"
  let failed = 1
end
if rise1 > 0 and rise1 < 1n and fall1 > 0 and fall1 < 1n
  let rise_ps = rise1*1e12
  let fall_ps = fall1*1e12
  echo "tpd_rise1_ps = $&rise_ps"
  echo "tpd_fall1_ps = $&fall_ps"
  let sum_ps = sum_ps + rise_ps + fall_ps
  if rise_ps > worst_ps
    let worst_ps = rise_ps
  end
  if fall_ps > worst_ps
    let worst_ps = fall_ps
  end
else
  echo "stage measure failed for inverter 1"
  let failed = 1
end
if rise2 > 0 and rise2 < 1n and fall2 > 0 and fall2 < 1n
  let rise_ps = rise2*1e12
  let fall_ps = fall2*1e12
  echo "tpd_rise2_ps = $&rise_ps"
  echo "tpd_fall2_ps = $&fall_ps"
  let sum_ps = sum_ps + rise_ps + fall_ps
  if rise_ps > worst_ps
    let worst_ps = rise_ps
  end
  if fall_ps > worst_ps
    let worst_ps = fall_ps
  end
else
  echo "stage measure failed for inverter 2"
  let failed = 1
end
if rise3 > 0 and rise3 < 1n and fall3 > 0 and fall3 < 1n
  let rise_ps = rise3*1e12
  let fall_ps = fall3*1e12
  echo "tpd_rise3_ps = $&rise_ps"
  echo "tpd_fall3_ps = $&fall_ps"
  let sum_ps = sum_ps + rise_ps + fall_ps
  if rise_ps > worst_ps
    let worst_ps = rise_ps
  end
  if fall_ps > worst_ps
    let worst_ps = fall_ps
  end
else
  echo "stage measure failed for inverter 3"
  let failed = 1
end
if failed = 0
  let mean_ps = sum_ps/8
  echo "tpd_worst_ps = $&worst_ps"
  echo "tpd_mean_ps = $&mean_ps"
end
.endc

.end
