tap pulses through ring stages into the tap buffer and counter, and count retention

.include ../cells/auroraring_stage.spice
.include ../cells/auroraring_tapbuf.spice
.include ../cells/auroraring_counter.spice

* sweep=1 adds the pulse-width sweep to the retention run
.param sweep=0
.param width=1 rest=0 peak=1 pulses=1 period=1 first=1 hold=0 hold_start=1

vsupply vdd 0 {vdd}
vground vss 0 0
vsweep sweep_flag 0 {sweep}

* pulse train through a real driver and stages 3 and 4
* The train passes two ring stages, so the tap node sees ring edges and a pulse narrows as it would
* in the ring. rest=1 peak=0 turns the train into short low phases. The slow wave after the train
* stops the tap for 44 ns at a time, at both levels and with both states of bit 0.
vtrain train_source train_slow pulse({rest*vdd} {peak*vdd} {first} 30p 30p {width} {period} {pulses})
vslow train_slow 0 pulse(0 {hold*vdd} {hold_start} 30p 30p 44n 88n 2)
xrtrain train_source train vss rppd w=0.5u l=2u
xdrive n2 train vdd vss sg13g2_buf_1
xwire_train train vss cparasitic c=0.5f
xwire_n2 n2 vss cparasitic c=3.2f

* stages 3 to 6 around the tap node
xrcfg cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f
xstage3 n2 n3 cfg_low cfg_low vdd vss auroraring_stage
xstage4 n3 n4 cfg_low cfg_low vdd vss auroraring_stage
xstage5 n4 n5 cfg_low cfg_low vdd vss auroraring_stage
xstage6 n5 n6 cfg_low cfg_low vdd vss auroraring_stage
* ring node loads as extracted from the drawn core, whose stages have no inner loads here
xwire_n3 n3 vss cparasitic c=3.2f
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

* counter clear, released before the train
vclear clear_source 0 pulse(0 {vdd} 0.5n 100p 100p 1u 2u)
xrclear clear_source clear vss rppd w=0.5u l=2u
xclear cnt_rst_n clear vdd vss sg13g2_buf_1
xwire_clear clear vss cparasitic c=0.5f
xwire_reset cnt_rst_n vss cparasitic c=5f

.control
set num_threads=1
save v(vdd) v(sweep_flag) v(n3) v(n4) v(n5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(xcounter.xbit0.z)

let pulses = 5
let period = 2n
let first = 1.5n
let widest = 1n
alterparam pulses = $&pulses
alterparam period = $&period
alterparam first = $&first

* results, kept in the const plot across runs
let sweeping = 0
let runs = 0
let hold_errors = 0
let hold_droop_mv = 0
let stage_delay_ps = 0
let phase_budget_ps = 0
let min_high_ps = 0
let min_low_ps = 0
let missed_high_ps = 0
let missed_low_ps = 0
let passed_missed = 0

* retention run
* Five wide pulses leave the count at 5 with the tap low. The slow wave then holds it high (6), low
* (6) and high (7), each for 44 ns.
let hold_start = first + pulses*period + 44n
let stop = hold_start + 132n
alterparam width = $&widest
alterparam rest = 0
alterparam peak = 1
alterparam hold = 1
alterparam hold_start = $&hold_start
reset
tran 5p $&stop 0 50p
let runs = 1

let supply = v(vdd)[0]
let half = 0.5*supply
let sweeping = v(sweep_flag)[0] gt 0.5

* stage 4 delay into the tap node, from the first pulse
meas tran stage_rise trig v(n3) val=$&half fall=1 targ v(n4) val=$&half rise=1
meas tran stage_fall trig v(n3) val=$&half rise=1 targ v(n4) val=$&half fall=1
let stage_delay_ps = 0.5*(stage_rise + stage_fall)*1e12
let phase_budget_ps = 2*stage_delay_ps/1.3

let count = 0*time
let i = 0
while i lt 9
  let count = count + (v(q$&i) gt half)*2^i
  let i = i + 1
end

* each stop from 3 ns after its edge at the source, with its count and the level of bit 0
let window = 0
while window lt 4
  if window eq 0
    let opens = first + pulses*period + 1.5n
    let expected = pulses
  else
    let opens = hold_start + (window - 1)*44n + 3n
    let expected = pulses + 1 + floor(window/3)
  end
  let closes = hold_start + window*44n
  let inside = (time ge opens)*(time le closes)
  let wrong = vecmax(inside*(count ne expected))
  let hold_errors = hold_errors + wrong
  let held_ns = (closes - opens)*1e9
  echo "stop $&window: count $&expected expected for $&held_ns ns, wrong $&wrong"

  * worst distance from the rail of the state node and of bit 0
  let state = expected - 2*floor(expected/2)
  let z_high = vecmax(v(xcounter.xbit0.z)*inside)
  let z_low = vecmin(v(xcounter.xbit0.z) + 10*(1 - inside))
  let q_high = vecmax(v(q0)*inside)
  let q_low = vecmin(v(q0) + 10*(1 - inside))
  if state eq 1
    let droop = z_high
    if supply - q_low gt droop
      let droop = supply - q_low
    end
  else
    let droop = q_high
    if supply - z_low gt droop
      let droop = supply - z_low
    end
  end
  if droop*1e3 gt hold_droop_mv
    let hold_droop_mv = droop*1e3
  end
  let window = window + 1
end

set run = $curplot
setplot const
destroy $run
print hold_errors hold_droop_mv stage_delay_ps phase_budget_ps

* width sweep
alterparam hold = 0
let shrink = 0.8
let bisections = 5
let polarity = 0
if sweeping eq 0
  let polarity = 2
end

while polarity lt 2
  if polarity eq 0
    alterparam rest = 0
    alterparam peak = 1
  else
    alterparam rest = 1
    alterparam peak = 0
  end
  let pass_width = 0
  let fail_width = 0
  let pass_phase = 0
  let fail_phase = 0
  let steps = 0
  let searching = 1

  while searching
    * shrink until the first miss, then bisect
    if fail_width eq 0
      if pass_width eq 0
        let width = widest
      else
        let width = pass_width*shrink
      end
    else
      let width = (pass_width + fail_width)/2
      let steps = steps + 1
    end
    alterparam width = $&width
    reset
    let stop = first + pulses*period + 1.5n
    tran 5p $&stop 0 10p
    let runs = runs + 1

    * crossings at the tap node and pulses passed on by stage 5
    * A mean times a length is not an exact integer, so each tally is rounded before it is compared.
    let half = 0.5*v(vdd)[0]
    let last = length(time) - 1
    let above = v(n4) gt half
    let edges = above[1,last] - above[0,last-1]
    let rises = floor(0.5*mean(abs(edges) + edges)*last + 0.5)
    let falls = floor(0.5*mean(abs(edges) - edges)*last + 0.5)
    let above = v(n5) gt half
    let passed = floor(0.5*mean(abs(above[1,last] - above[0,last-1]))*last + 0.5)

    let count = 0
    let i = 0
    while i lt 9
      let count = count + (v(q$&i)[last] gt half)*2^i
      let i = i + 1
    end

    * mean phase at the tap node, crossings interpolated within each step
    let phase = 0
    if (rises eq pulses) and (falls eq pulses)
      let early = v(n4)[0,last-1]
      let late = v(n4)[1,last]
      let upper = (early gt late)*early + (early le late)*late
      let lower = (early gt late)*late + (early le late)*early
      let share = (lower gt half) + (upper gt half)*(lower le half)*(upper - half)/(upper - lower + 1e-12)
      let high_time = mean(share*(time[1,last] - time[0,last-1]))*last
      if polarity eq 0
        let phase = high_time/pulses
      else
        let phase = (time[last] - time[0] - high_time)/pulses
      end
    end
    let phase_ps = phase*1e12
    let width_ps = width*1e12
    echo "polarity $&polarity: source $&width_ps ps, tap node phase $&phase_ps ps, crossings $&rises, count $&count, passed by stage 5 $&passed"

    let counted = (rises eq pulses) and (count eq pulses)
    if (passed eq pulses) and (count ne pulses)
      let passed_missed = passed_missed + 1
    end
    if counted
      let pass_width = width
      let pass_phase = phase
      if fail_width eq 0
        if width lt 10p
          let searching = 0
        end
      end
    else
      let fail_width = width
      let fail_phase = phase
      if pass_width eq 0
        let searching = 0
      end
    end
    if steps ge bisections
      let searching = 0
    end

    set run = $curplot
    setplot const
    destroy $run
  end

  if polarity eq 0
    let min_high_ps = pass_phase*1e12
    let missed_high_ps = fail_phase*1e12
  else
    let min_low_ps = pass_phase*1e12
    let missed_low_ps = fail_phase*1e12
  end
  let polarity = polarity + 1
end

if sweeping
  print min_high_ps min_low_ps missed_high_ps missed_low_ps passed_missed
end
print runs
.endc

.end
