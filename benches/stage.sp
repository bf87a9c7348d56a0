one tunable stage between two stages

.include ../cells/auroraring_stage.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* input edges through a real driver
vstim stim 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)
xrstim stim stim_r vss rppd w=0.5u l=2u
xdrive drive stim_r vdd vss sg13g2_buf_1
xwire_drive drive vss cparasitic c=1f

* configuration 00 through a source impedance
xrsel cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f

* chain: driver stage, stage under test, load stage, and the load stage's own load
xfirst drive n1 cfg_low cfg_low vdd vss auroraring_stage
xdut n1 n2 cfg_low cfg_low vdd vss auroraring_stage
xload n2 n3 cfg_low cfg_low vdd vss auroraring_stage
xlast n3 n4 cfg_low cfg_low vdd vss auroraring_stage
xwire_n1 n1 vss cparasitic c=1f
xwire_n2 n2 vss cparasitic c=1f
xwire_n3 n3 vss cparasitic c=1f
xwire_n4 n4 vss cparasitic c=1f

.control
set num_threads=1
save n1 n2 vdd
tran 1p 4.4n
let half = v(vdd)[1]/2
meas tran tpd_rise trig v(n1) val=$&half fall=2 targ v(n2) val=$&half rise=2
meas tran tpd_fall trig v(n1) val=$&half rise=2 targ v(n2) val=$&half fall=2
if tpd_rise > 0 and tpd_fall > 0
  let rise_ps = tpd_rise*1e12
  let fall_ps = tpd_fall*1e12
  let mean_ps = (rise_ps + fall_ps)/2
  echo "tpd_rise_ps = $&rise_ps"
  echo "tpd_fall_ps = $&fall_ps"
  echo "tpd_ps = $&mean_ps"
else
  echo "stage measure failed"
end
.endc

.end
