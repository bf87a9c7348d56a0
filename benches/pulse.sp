pulse-width sweep of tap buffer and counter

.include ../cells/auroraring_tapbuf.spice
.include ../cells/auroraring_counter.spice
.include ../cells/auroraring_sync.spice

.param period=800p
.param step=2.5p
.param widest=260p

vdd vdd 0 {vdd}

* vernier sources
* Two square waves whose periods differ by one step overlap for a time that shrinks by one
* step each cycle. A kit NAND gate takes the overlap, so every edge at the tap is a gate's.
va a_source 0 pulse(0 {vdd} 3n 40p 40p {widest} {period})
vb b_source 0 pulse(0 {vdd} 3n 40p 40p {widest} {period+step})
xra a_source a vss rppd w=0.5u l=2u
xrb b_source b vss rppd w=0.5u l=2u
vss vss 0 0
xoverlap overlap_n a b vdd vss sg13g2_nand2_1

* high phases shrinking
xdrive_high ring_high overlap_n vdd vss sg13g2_inv_1
xnext_high next_high ring_high vdd vss sg13g2_inv_1
xwire_ring_high ring_high vss cparasitic c=1f
xtap_high ring_high tap_high vdd vss auroraring_tapbuf
xwire_tap_high tap_high vss cparasitic c=1f
xcount_high tap_high rst_n h0 h1 h2 h3 h4 h5 h6 h7 h8 vdd vss auroraring_counter
xsync_high clk rst_n h0 h1 h2 h3 h4 h5 h6 h7 h8 hs0 hs1 hs2 hs3 hs4 hs5 hs6 hs7 hs8 vdd vss auroraring_sync

* low phases shrinking
xinvert overlap overlap_n vdd vss sg13g2_inv_1
xdrive_low ring_low overlap vdd vss sg13g2_inv_1
xnext_low next_low ring_low vdd vss sg13g2_inv_1
xwire_ring_low ring_low vss cparasitic c=1f
xtap_low ring_low tap_low vdd vss auroraring_tapbuf
xwire_tap_low tap_low vss cparasitic c=1f
xcount_low tap_low rst_n l0 l1 l2 l3 l4 l5 l6 l7 l8 vdd vss auroraring_counter
xsync_low clk rst_n l0 l1 l2 l3 l4 l5 l6 l7 l8 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 vdd vss auroraring_sync

* clear and control clock
vrst rst_source 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)
xrr rst_source rst_in vss rppd w=0.5u l=2u
xrst rst_n rst_in vdd vss sg13g2_buf_1
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrc clk_source clk_in vss rppd w=0.5u l=2u
xclk clk clk_in vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(ring_high) v(ring_low) v(h0) v(l0)
+ v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7) v(h8)
+ v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8)
tran 20p 150n

let half = 0.5*vecmax(v(vdd))
let period = 800p
let last = length(v(vdd)) - 1

* crossings at each ring node, counted on the saved samples
let above = v(ring_high) gt half
let edges_high = above[1,last] - above[0,last-1]
let rises_high = 0.5*mean(abs(edges_high) + edges_high)*last
let above = v(ring_low) gt half
let edges_low = above[1,last] - above[0,last-1]
let rises_low = 0.5*mean(abs(edges_low) + edges_low)*last
let above = v(h0) gt half
let toggles_high = mean(abs(above[1,last] - above[0,last-1]))*last
let above = v(l0) gt half
let toggles_low = mean(abs(above[1,last] - above[0,last-1]))*last
echo "rising crossings: high train $&rises_high, low train $&rises_low"

* high train: bit 0 must hold the parity of every rising crossing so far
let k = 1
let counted_high = 0
let shortest_high = 1
let narrowest_high = 1
while k le rises_high
  meas tran rise_at when v(ring_high)=$&half rise=$&k
  meas tran fall_at when v(ring_high)=$&half fall=$&k
  let width = fall_at - rise_at
  let sample_at = rise_at + period - 50p
  meas tran bit0 find v(h0) at=$&sample_at
  let expected = k - 2*floor(k/2)
  let seen = bit0 gt half
  if width lt narrowest_high
    let narrowest_high = width
  end
  if seen eq expected
    if counted_high eq k - 1
      let counted_high = k
      let shortest_high = width
    end
  end
  let k = k + 1
end

* low train: the rising crossing that ends each low phase must toggle bit 0
let k = 1
let counted_low = 0
let shortest_low = 1
let narrowest_low = 1
while k le rises_low
  meas tran fall_at when v(ring_low)=$&half fall=$&k
  meas tran rise_at when v(ring_low)=$&half rise=$&k
  let width = rise_at - fall_at
  let sample_at = rise_at + period - 50p
  meas tran bit0 find v(l0) at=$&sample_at
  let expected = k - 2*floor(k/2)
  let seen = bit0 gt half
  if width lt narrowest_low
    let narrowest_low = width
  end
  if seen eq expected
    if counted_low eq k - 1
      let counted_low = k
      let shortest_low = width
    end
  end
  let k = k + 1
end

* final counts, and retention over 40 ns with the clock stopped
let count_high_before = 0
let count_high_after = 0
let count_low_before = 0
let count_low_after = 0
let i = 0
while i lt 9
  meas tran bit find v(h$&i) at=105n
  let count_high_before = count_high_before + (bit gt half)*2^i
  meas tran bit find v(h$&i) at=148n
  let count_high_after = count_high_after + (bit gt half)*2^i
  meas tran bit find v(l$&i) at=105n
  let count_low_before = count_low_before + (bit gt half)*2^i
  meas tran bit find v(l$&i) at=148n
  let count_low_after = count_low_after + (bit gt half)*2^i
  let i = i + 1
end
let chain_error = abs(count_high_after - toggles_high) + abs(count_low_after - toggles_low)
let hold_error = abs(count_high_after - count_high_before) + abs(count_low_after - count_low_before)
echo "counts: high $&count_high_after of $&rises_high crossings, low $&count_low_after of $&rises_low crossings"

let shortest_high_ps = shortest_high*1e12
let shortest_low_ps = shortest_low*1e12
let narrowest_high_ps = narrowest_high*1e12
let narrowest_low_ps = narrowest_low*1e12
if counted_high gt 0
  if counted_high lt rises_high
    print shortest_high_ps
  else
    echo "high train: every crossing counted, the driver gave out first"
  end
end
if counted_low gt 0
  if counted_low lt rises_low
    print shortest_low_ps
  else
    echo "low train: every crossing counted, the driver gave out first"
  end
end
print counted_high counted_low narrowest_high_ps narrowest_low_ps
print chain_error hold_error
.endc

.end
