counter saturation at 511 with the tap running and stopped

.include ../cells/auroraring_stage.spice
.include ../cells/auroraring_tapbuf.spice
.include ../cells/auroraring_counter.spice

.param preset=480
.param period=1 first=1 pulses=1 stopped=1

vsupply vdd 0 {vdd}
vground vss 0 0
vpreset preset_flag 0 {preset}

* tap train through a real driver and stage 4
* The train runs 40 ns past the edge that saturates the count, stops with the tap node low, and a
* last step leaves it high. The period is shorter than the fastest ring's, which leaves the
* saturation gate the least time to stop bit 0.
vtrain train_source train_step pulse({vdd} 0 {first} 30p 30p {period/2 - 30p} {period} {pulses})
vstep train_step 0 pulse(0 {-vdd} {first + pulses*period + stopped} 30p 30p 1u 2u)
xrtrain train_source train vss rppd w=0.5u l=2u
xdrive3 n3 train vdd vss sg13g2_buf_1
xwire_train train vss cparasitic c=0.5f
* ring node loads as extracted from the drawn core, whose stages have no inner loads here
xwire_n3 n3 vss cparasitic c=3.2f

* stages 4 to 6 around the tap node
xrcfg cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f
xstage4 n3 n4 cfg_low cfg_low vdd vss auroraring_stage
xstage5 n4 n5 cfg_low cfg_low vdd vss auroraring_stage
xstage6 n5 n6 cfg_low cfg_low vdd vss auroraring_stage
xwire_n4 n4 vss cparasitic c=4.9f
xwire_n5 n5 vss cparasitic c=3.2f
xwire_n6 n6 vss cparasitic c=3.2f
xnext_n6 n6 vss cparasitic c=15f  $ stands for the input of stage 7

* tap buffer and counter
xtap n4 tap vdd vss auroraring_tapbuf
xwire_tap tap vss cparasitic c=2f
xcounter tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter

* first synchronizer rank as the load, its clock stopped
xload0 m0 mn0 vss q0 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload1 m1 mn1 vss q1 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload2 m2 mn2 vss q2 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload3 m3 mn3 vss q3 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload4 m4 mn4 vss q4 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload5 m5 mn5 vss q5 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload6 m6 mn6 vss q6 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload7 m7 mn7 vss q7 cnt_rst_n vdd vss sg13g2_dfrbp_1
xload8 m8 mn8 vss q8 cnt_rst_n vdd vss sg13g2_dfrbp_1
xwire_q0 q0 vss cparasitic c=2f
xwire_q1 q1 vss cparasitic c=2f
xwire_q2 q2 vss cparasitic c=2f
xwire_q3 q3 vss cparasitic c=2f
xwire_q4 q4 vss cparasitic c=2f
xwire_q5 q5 vss cparasitic c=2f
xwire_q6 q6 vss cparasitic c=2f
xwire_q7 q7 vss cparasitic c=2f
xwire_q8 q8 vss cparasitic c=2f

* clear held off
vclear clear_source 0 {vdd}
xrclear clear_source clear vss rppd w=0.5u l=2u
xclear cnt_rst_n clear vdd vss sg13g2_buf_1
xwire_clear clear vss cparasitic c=0.5f
xwire_reset cnt_rst_n vss cparasitic c=5f

* counter preset
* The operating point starts the count at preset, 480 unless set otherwise, so that the run stays
* short. Each ripple bit is set on both nodes of its slave latch, and bit 0 on its state node.
.ic v(xcounter.xbit0.z)={vdd*(1 - preset + 2*floor(preset/2))}
.ic v(xcounter.xbit1.net5)={vdd*(floor(preset/2) - 2*floor(preset/4))} v(xcounter.xbit1.net2)={vdd*(1 - (floor(preset/2) - 2*floor(preset/4)))}
.ic v(xcounter.xbit2.net5)={vdd*(floor(preset/4) - 2*floor(preset/8))} v(xcounter.xbit2.net2)={vdd*(1 - (floor(preset/4) - 2*floor(preset/8)))}
.ic v(xcounter.xbit3.net5)={vdd*(floor(preset/8) - 2*floor(preset/16))} v(xcounter.xbit3.net2)={vdd*(1 - (floor(preset/8) - 2*floor(preset/16)))}
.ic v(xcounter.xbit4.net5)={vdd*(floor(preset/16) - 2*floor(preset/32))} v(xcounter.xbit4.net2)={vdd*(1 - (floor(preset/16) - 2*floor(preset/32)))}
.ic v(xcounter.xbit5.net5)={vdd*(floor(preset/32) - 2*floor(preset/64))} v(xcounter.xbit5.net2)={vdd*(1 - (floor(preset/32) - 2*floor(preset/64)))}
.ic v(xcounter.xbit6.net5)={vdd*(floor(preset/64) - 2*floor(preset/128))} v(xcounter.xbit6.net2)={vdd*(1 - (floor(preset/64) - 2*floor(preset/128)))}
.ic v(xcounter.xbit7.net5)={vdd*(floor(preset/128) - 2*floor(preset/256))} v(xcounter.xbit7.net2)={vdd*(1 - (floor(preset/128) - 2*floor(preset/256)))}
.ic v(xcounter.xbit8.net5)={vdd*(floor(preset/256) - 2*floor(preset/512))} v(xcounter.xbit8.net2)={vdd*(1 - (floor(preset/256) - 2*floor(preset/512)))}

.control
set num_threads=1
save v(vdd) v(preset_flag) v(n4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xcounter.xbit0.x)

* train timing
let preset = 0
op
let preset = v(preset_flag)
set run = $curplot
setplot const
destroy $run
let period = 1.4n
let first = 2n
let saturating = 511 - preset
let pulses = saturating + 29
let stopped = 42n
let train_end = first + pulses*period
let stop = train_end + 2*stopped
alterparam period = $&period
alterparam first = $&first
alterparam pulses = $&pulses
alterparam stopped = $&stopped
reset
tran 20p $&stop 0 50p

let supply = v(vdd)[0]
let half = 0.5*supply
let last = length(time) - 1

* rising edges at the tap node
let above = v(n4) gt half
let edges = above[1,last] - above[0,last-1]
let rises = floor(0.5*mean(abs(edges) + edges)*last + 0.5)
meas tran edge_full when v(n4)=$&half rise=$&saturating

* count at every time point
let count = 0*time
let i = 0
while i lt 9
  let count = count + (v(q$&i) gt half)*2^i
  let i = i + 1
end

* preset, and the count just before the edge that saturates it
let early = time lt 0.5*first
let preset_errors = vecmax(early*(count ne preset))
let between = (time gt edge_full - 0.2*period)*(time lt edge_full)
let before_errors = vecmax(between*(count ne 510))

* 511 held with the train running, stopped low and stopped high
let settled = edge_full + 0.5*period
let wrong = (time ge settled)*(count ne 511)
let running = time lt train_end
let low = (time ge train_end)*(time lt train_end + stopped)
let high = time ge train_end + stopped
let running_errors = vecmax(running*wrong)
let low_errors = vecmax(low*wrong)
let high_errors = vecmax(high*wrong)
let running_ns = (train_end - settled)*1e9
let count_end = count[last]

* hold node level while saturated
let hold_node_mv = vecmax((time ge settled)*v(xcounter.xbit0.x))*1e3

let count_errors = (rises ne pulses + 1) + preset_errors + before_errors + running_errors + low_errors + high_errors
echo "tap rises $&rises, count $&count_end at the end"
echo "errors: preset $&preset_errors, before 511 $&before_errors, running $&running_errors, stopped low $&low_errors, stopped high $&high_errors"
print count_errors running_ns hold_node_mv
.endc

.end
