counter settling from 255 to 256

.include ../cells/auroraring_tapbuf.spice
.include ../cells/auroraring_counter.spice
.include ../cells/auroraring_sync.spice

vdd vdd 0 {vdd}
vss vss 0 0

* exactly 256 tap cycles
* The window opens before the first cycle and closes between the 256th and the 257th, so no
* runt reaches the tap.
vcycle cycle_source 0 pulse(0 {vdd} 3n 40p 40p 260p 600p)
vwindow window_source 0 pulse(0 {vdd} 2.8n 40p 40p 153.65n 1u)
xrc cycle_source cycle vss rppd w=0.5u l=2u
xrw window_source window vss rppd w=0.5u l=2u
xgate ring_n cycle window vdd vss sg13g2_nand2_1
xdrive ring ring_n vdd vss sg13g2_inv_1
xnext next ring vdd vss sg13g2_inv_1
xwire_ring ring vss cparasitic c=1f

xtap ring tap vdd vss auroraring_tapbuf
xwire_tap tap vss cparasitic c=1f
xcount tap rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
xsync clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 s0 s1 s2 s3 s4 s5 s6 s7 s8 vdd vss auroraring_sync

* clear and control clock
vrst rst_source 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)
xrr rst_source rst_in vss rppd w=0.5u l=2u
xrst rst_n rst_in vdd vss sg13g2_buf_1
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrk clk_source clk_in vss rppd w=0.5u l=2u
xclk clk clk_in vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(ring) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
tran 20p 163n

let half = 0.5*vecmax(v(vdd))
let settled = 0.9*vecmax(v(vdd))
let last = length(v(vdd)) - 1
let above = v(ring) gt half
let edges = above[1,last] - above[0,last-1]
let rises = 0.5*mean(abs(edges) + edges)*last
echo "rising crossings at the ring node: $&rises"

let count = 0
let i = 0
while i lt 9
  meas tran bit find v(q$&i) at=162n
  let count = count + (bit gt half)*2^i
  let i = i + 1
end
let count_error = count - rises
print count count_error

if rises eq 256
  meas tran edge_at when v(ring)=$&half rise=256
  meas tran q8_half_at when v(q8)=$&half rise=1
  meas tran q8_settled_at when v(q8)=$&settled rise=1
  if q8_settled_at gt edge_at
    let settle_ns = (q8_settled_at - edge_at)*1e9
    let settle_half_ns = (q8_half_at - edge_at)*1e9
    print settle_ns settle_half_ns
  else
    echo "q8 rose before the 256th tap edge"
  end
else
  echo "the stimulus gave $&rises tap cycles, not 256"
end
.endc

.end
