antsubrx trim DAC settling seen by the comparator at its strobe, LO running and RF terminated
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpre pre_en 0 {vddd}

* calibration clock at 45% duty, rising every 0.5 us; the latch fires on its falling edges
* from 1.225 us, while the SAR holds its clock off for the extra cycle of the second trial
vcc comp_src 0 pulse(0 {vddd} 1.225u 0.2n 0.2n 274.6n 500n)
xclkbuf comp_src 0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_1

* second trial: code 16 to 32 on the edge at 0.5 us, decided 725 ns later
* third trial: code 40 to 32 on the edge at 2 us, decided 225 ns later
* both end near the trip point; half is released at 3 us for the preamp gain
vc3 c3 0 pwl(0 0 1.5u 0 1.5002u {vddd} 2u {vddd} 2.0002u 0)
vc4 c4 0 pwl(0 {vddd} 0.5u {vddd} 0.5002u 0)
vc5 c5 0 pwl(0 0 0.5u 0 0.5002u {vddd})
vch ch 0 pwl(0 {vddd} 3u {vddd} 3.0002u 0)
xb3 c3 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_1
xb4 c4 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_1
xb5 c5 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_1
xbh ch 0 0 vddd vddd half sky130_fd_sc_hd__buf_1
xb0 0 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_1
xb1 0 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_1
xb2 0 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_1

vlo lo_src 0 sin(0 0.632 200meg)
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun
vrf rf_src 0 0
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source

xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 comp_clk pre_en cmp_out bb_p bb_n vdda 0 antsubrx_analog
cbp bb_p 0 2p
cbn bb_n 0 2p

* the step is set by the truncation error up to 200 ps, as in the channel bench
.option reltol=3e-4 klu

.control
save v(bb_p) v(bb_n) v(xana.xcmp.ya) v(xana.xcmp.yb)
tran 50p 3.73u 0 200p
let pre = v(xana.xcmp.ya) - v(xana.xcmp.yb)
let diff = v(bb_p) - v(bb_n)

* each level is the mean of the last LO period before a strobe
meas tran y_second avg pre from=1.220u to=1.225u
meas tran y_third avg pre from=2.220u to=2.225u
meas tran y_settled avg pre from=2.720u to=2.725u
meas tran y_half avg pre from=3.720u to=3.725u
meas tran bb_before avg diff from=0.495u to=0.5u
meas tran bb_second avg diff from=1.220u to=1.225u
meas tran bb_third avg diff from=2.220u to=2.225u
meas tran bb_settled avg diff from=2.720u to=2.725u
meas tran bb_half avg diff from=3.720u to=3.725u

let step_mv = (bb_settled - bb_before) * 1e3
let preamp_gain = (y_half - y_settled) / (bb_half - bb_settled)
if abs(step_mv) lt 8
  echo "error: the 16-code step moved the output by only $&step_mv mV"
  quit 1
end
if preamp_gain lt 5
  echo "error: preamp gain near the trip point is $&preamp_gain"
  quit 1
end

* input-referred error at each strobe, and the worse of the two
let second_mv = abs(y_second - y_settled) / preamp_gain * 1e3
let third_mv = abs(y_third - y_settled) / preamp_gain * 1e3
let error_mv = second_mv
if third_mv gt second_mv
  let error_mv = third_mv
end
echo "step_mv = $&step_mv"
echo "preamp_gain = $&preamp_gain"
echo "second_mv = $&second_mv"
echo "third_mv = $&third_mv"
echo "error_mv = $&error_mv"

* the share of the output itself, before the preamp
let bb_second_mv = abs(bb_second - bb_settled) * 1e3
let bb_third_mv = abs(bb_third - bb_settled) * 1e3
echo "bb_second_mv = $&bb_second_mv"
echo "bb_third_mv = $&bb_third_mv"
.endc
.end
