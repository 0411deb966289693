antsubrx pre-trim output offset with the LO running and the RF terminated
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* trim held at mid-scale with the search's half step, as the SAR holds it before the MSB
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}

vlo lo_src 0 sin(0 0.632 200meg)
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun
vrf rf_src 0 0
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source

xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 0 0 cmp_out bb_p bb_n vdda 0 antsubrx_analog
cbp bb_p 0 2p
cbn bb_n 0 2p

* the step is set by the truncation error up to 200 ps, as in the channel bench
.option reltol=3e-4 klu

.control
save v(bb_p) v(bb_n) v(rf_n) v(xrfnet.lt_c)
tran 50p 1.5u 0 200p
let diff = v(bb_p) - v(bb_n)
let trap = v(xrfnet.lt_c) - v(rf_n)

* The two RF pins settle a few hundred uV above their IF nodes once the LO runs, unequally
* because the DC blocks differ, and the trap capacitor charges to the difference through
* the switches with about 2.3 us at tt. The output follows the trap's voltage, so the
* offset is the mean of the last window moved by what the trap has still to charge, from
* three equal windows of whole LO periods.
meas tran trap_1 avg trap from=0.3u to=0.7u
meas tran trap_2 avg trap from=0.7u to=1.1u
meas tran trap_3 avg trap from=1.1u to=1.5u
meas tran out_1 avg diff from=0.3u to=0.7u
meas tran out_3 avg diff from=1.1u to=1.5u
let first = trap_2 - trap_1
let second = trap_3 - trap_2
let remaining = 0
let slope = 0
if abs(first) gt 1e-9
  let ratio = second / first
  if ratio lt 0
    echo "error: the trap voltage does not settle (ratio $&ratio)"
    quit 1
  end
  if ratio gt 0.95
    echo "error: the trap voltage does not settle (ratio $&ratio)"
    quit 1
  end
  let remaining = second * ratio / (1 - ratio)
  let slope = (out_3 - out_1) / (trap_3 - trap_1)
end
let offset_mv = (out_3 + slope * remaining) * 1e3
let window_mv = out_3 * 1e3
let trap_left_uv = remaining * 1e6
echo "offset_mv = $&offset_mv"
echo "window_mv = $&window_mv"
echo "trap_left_uv = $&trap_left_uv"
let cm = (v(bb_p) + v(bb_n))/2
meas tran cm_avg avg cm from=0.5u to=1.5u
echo "cm_v = $&cm_avg"
.endc
.end
