comparator input-referred offset, preamp gain and decision time
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref ib 0 10u
vpre pre_en 0 {vddd}

* differential input about 0.4 V, split evenly between the two pins
vcm cm 0 0.4
vdp inp cm 0
vdn cm inn 0

* clock with real edges, rising at 100 ns and 600 ns
vclk clk_src 0 pulse(0 {vddd} 100n 0.1n 0.1n 250n 500n)
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xcmp inp inn clk pre_en out ib vdda 0 comparator
xload out 0 0 vddd vddd out_buf sky130_fd_sc_hd__buf_2

* the latch starts low so that a decision for inp > inn shows as a rising edge
.ic v(xcmp.q)=0 v(xcmp.qb)={vddd}

.control
save v(out) v(clk) v(vddd) v(xcmp.ya) v(xcmp.yb)

* bisection on the decision after the second clock, between -20 mV and 20 mV
set lo = -20e-3
set hi = 20e-3
let width = $hi - $lo
while width gt 0.05e-3
  let mid = ($lo + $hi) / 2
  let half = mid / 2
  alter vdp dc = $&half
  alter vdn dc = $&half
  tran 1n 1u
  let out_sampled = v(out)[length(v(out)) - 1]
  let level = v(vddd)[0] / 2
  let high = out_sampled gt level
  if high
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
  let width = $hi - $lo
end
let offset = ($lo + $hi) / 2

* a search that ends on a bound saw no decision change
if abs(offset) gt 19.9e-3
  echo "error: no decision change between -20 mV and 20 mV"
  quit 1
end
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"

* preamp gain at the trip point, plus and minus 0.5 mV
let half = (offset + 0.5e-3) / 2
alter vdp dc = $&half
alter vdn dc = $&half
op
let upper = v(xcmp.ya) - v(xcmp.yb)
set upper_v = "$&upper"
let half = (offset - 0.5e-3) / 2
alter vdp dc = $&half
alter vdn dc = $&half
op
let gain = ($upper_v - (v(xcmp.ya) - v(xcmp.yb))) / 1e-3
echo "gain = $&gain"

* decision time at 1 mV overdrive, first clock edge
let half = (offset + 1e-3) / 2
alter vdp dc = $&half
alter vdn dc = $&half
tran 0.05n 150n
let level = v(vddd)[0] / 2
meas tran decision_s trig v(clk) val=$&level rise=1 targ v(out) val=$&level rise=1
let decision_ns = decision_s * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
