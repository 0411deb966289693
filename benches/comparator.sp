comparator input-referred offset, preamp gain and decision time, driven through the TIA
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/tia.spice
.include $ROOT/build/xschem/trim_dac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpre pre_en 0 {vddd}

* trim at mid-scale with the search's half step
vt5 t5 0 {vddd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vddd}

* bias from the iref source; the mixer's replica current sets vcm as in the channel, and its
* switches have both ends on vcm, so they leave if_p and if_n alone
xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xmix vcm vcm vcm vcm vg vg vg vcm ib_mix 0 vdda 0 mixer
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
cbp bb_p 0 2p
cbn bb_n 0 2p

* the input: a current into one TIA input and out of the other, as a DAC source steers it
iinp 0 if_p dc 0
iinn if_n 0 dc 0

* clock with real edges, rising at 5 ns
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 250n 500n)
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xcmp bb_p bb_n clk pre_en out ib_cmp vdda 0 comparator
xload out 0 0 vddd vddd out_buf sky130_fd_sc_hd__buf_2

* the latch starts low so that a decision for bb_p > bb_n shows as a rising edge
.ic v(xcmp.q)=0 v(xcmp.qb)={vddd}

.control
save v(out) v(clk) v(vddd) v(bb_p) v(bb_n) v(xcmp.ya) v(xcmp.yb)

* transimpedance, and the preamp's zero as the centre of the search
op
let bb0 = v(bb_p) - v(bb_n)
let y0 = v(xcmp.ya) - v(xcmp.yb)
set bb0_v = "$&bb0"
set y0_v = "$&y0"
alter iinp dc = 20n
alter iinn dc = 20n
op
let gain = (v(bb_p) - v(bb_n) - $bb0_v) / 20n
let centre = $bb0_v - $y0_v * (v(bb_p) - v(bb_n) - $bb0_v) / (v(xcmp.ya) - v(xcmp.yb) - $y0_v)
set gain_v = "$&gain"
if gain lt 1k
  echo "error: the TIA gives $&gain ohm"
  quit 1
end

* bisection on the output 25 ns after the first clock edge, 3 mV each side of the centre;
* each bound is the differential input the TIA gave. The drawn latch needs up to 20 ns near its
* trip point at ss_cold (the SAR allows 225 ns), and an earlier read takes slow decisions for
* the other one.
let lo = centre - 3e-3
let hi = centre + 3e-3
set lo = "$&lo"
set hi = "$&hi"
set bound_lo = "$&lo"
set bound_hi = "$&hi"
let width = $hi - $lo
while width gt 0.05e-3
  let mid = ($lo + $hi) / 2
  let current = (mid - $bb0_v) / $gain_v
  alter iinp dc = $&current
  alter iinn dc = $&current
  tran 0.05n 30n 0 0.2n
  let input = v(bb_p)[0] - v(bb_n)[0]
  let out_sampled = v(out)[length(v(out)) - 1]
  let level = v(vddd)[0] / 2
  if out_sampled gt level
    set hi = "$&input"
  else
    set lo = "$&input"
  end
  destroy all
  let width = $hi - $lo
end
let offset = ($lo + $hi) / 2

* a search that ends on a bound saw no decision change
if abs(offset - $bound_lo) lt 0.1e-3
  echo "error: no decision change within 3 mV of the preamp's zero"
  quit 1
end
if abs(offset - $bound_hi) lt 0.1e-3
  echo "error: no decision change within 3 mV of the preamp's zero"
  quit 1
end
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"

* preamp gain at the trip point, plus and minus 0.5 mV
let current = (offset + 0.5e-3 - $bb0_v) / $gain_v
alter iinp dc = $&current
alter iinn dc = $&current
op
let upper = v(xcmp.ya) - v(xcmp.yb)
let upper_in = v(bb_p) - v(bb_n)
set upper_v = "$&upper"
set upper_in_v = "$&upper_in"
let current = (offset - 0.5e-3 - $bb0_v) / $gain_v
alter iinp dc = $&current
alter iinn dc = $&current
op
let gain = ($upper_v - (v(xcmp.ya) - v(xcmp.yb))) / ($upper_in_v - (v(bb_p) - v(bb_n)))
echo "gain = $&gain"

* decision time at 1 mV overdrive
let current = (offset + 1e-3 - $bb0_v) / $gain_v
alter iinp dc = $&current
alter iinn dc = $&current
tran 0.02n 15n
let level = v(vddd)[0] / 2
meas tran decision_s trig v(clk) val=$&level rise=1 targ v(out) val=$&level rise=1
let decision_ns = decision_s * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
