pulse-width sweep of tap buffer and counter

.include ../cells/auroraring_stage.spice
.include ../cells/auroraring_tapbuf.spice
.include ../cells/auroraring_counter.spice

.param width=300p rest=0 peak=1 pulses=5 period=1.2n first=1.5n

vsupply vdd 0 {vdd}
vground vss 0 0

* pulse train through a real driver
* A kit inverter into a ring node has about the budgeted element delay at ss_hot, so two of them
* stand for elements 2 and 3 and the tap node sees ring edges. rest=1 peak=0 turns the train
* into short low phases.
vtrain train_source 0 pulse({rest*vdd} {peak*vdd} {first} 30p 30p {width} {period} {pulses})
xrtrain train_source train vss rppd w=0.5u l=2u
xdrive3 n3 train vdd vss sg13g2_inv_1
xdrive4 n4 n3 vdd vss sg13g2_inv_1
xwire_train train vss cparasitic c=0.5f
xwire_n3 n3 vss cparasitic c=1f
xnext_n3 n3 vss cparasitic c=5f  $ stands for the rest of a ring node

* stage 5 loads the tap node
xrcfg cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f
xstage5 n4 n5 cfg_low cfg_low vdd vss auroraring_stage
xwire_n4 n4 vss cparasitic c=2f
xwire_n5 n5 vss cparasitic c=1f
xnext_n5 n5 vss cparasitic c=3f  $ stands for the input of stage 6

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
save v(vdd) v(n4) v(n5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xcounter.xbit0.z)

* sweep settings
let pulses = 5
let period = 1.2n
let first = 1.5n
let widest = 300p
let shrink = 0.7
let bisections = 4
alterparam pulses = $&pulses
alterparam period = $&period
alterparam first = $&first

* results, kept in the const plot across runs
let min_high_ps = 0
let min_low_ps = 0
let missed_high_ps = 0
let missed_low_ps = 0
let runs = 0
let polarity = 0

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
    let stop = first + (pulses - 1)*period + width + 1.2n
    tran 5p $&stop 0 10p
    let runs = runs + 1

    * crossings at the tap node and pulses passed on by stage 5
    let half = 0.5*v(vdd)[0]
    let last = length(v(vdd)) - 1
    let above = v(n4) gt half
    let edges = above[1,last] - above[0,last-1]
    let rises = 0.5*mean(abs(edges) + edges)*last
    let falls = 0.5*mean(abs(edges) - edges)*last
    let above = v(n5) gt half
    let passed = 0.5*mean(abs(above[1,last] - above[0,last-1]))*last

    * counter value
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

* retention with the tap stopped, both states of bit 0 and both clock levels
let hold_errors = 0
let hold_droop_mv = 0
let hold_case = 0
while hold_case lt 4
  let hold_pulses = pulses + (hold_case gt 1)
  if hold_case - 2*floor(hold_case/2) eq 0
    alterparam rest = 0
    alterparam peak = 1
  else
    alterparam rest = 1
    alterparam peak = 0
  end
  alterparam pulses = $&hold_pulses
  alterparam width = $&widest
  reset
  let settled_at = first + (hold_pulses - 1)*period + widest + 1.5n
  let stop = settled_at + 40n
  tran 5p $&stop 0 50p
  let runs = runs + 1

  let supply = v(vdd)[0]
  let half = 0.5*supply
  let last = length(v(vdd)) - 1
  let window = time ge settled_at
  let start = length(time) - mean(window)*length(time)
  let before = 0
  let after = 0
  let i = 0
  while i lt 9
    let before = before + (v(q$&i)[start] gt half)*2^i
    let after = after + (v(q$&i)[last] gt half)*2^i
    let i = i + 1
  end

  * worst distance from the rail of the state node and of bit 0
  let state = hold_pulses - 2*floor(hold_pulses/2)
  let z_high = vecmax(v(xcounter.xbit0.z)*window)
  let z_low = vecmin(v(xcounter.xbit0.z) + 10*(1 - window))
  let q_high = vecmax(v(q0)*window)
  let q_low = vecmin(v(q0) + 10*(1 - window))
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
  let hold_errors = hold_errors + (before ne hold_pulses) + (after ne before)
  echo "hold case $&hold_case: count $&before after the train, $&after after 40 ns"

  set run = $curplot
  setplot const
  destroy $run
  let hold_case = hold_case + 1
end

print min_high_ps min_low_ps missed_high_ps missed_low_ps
print hold_errors hold_droop_mv runs
.endc

.end
