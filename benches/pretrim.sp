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
.option reltol=3e-4

.control
save v(bb_p) v(bb_n)
tran 50p 1.5u 0 200p
let diff = v(bb_p) - v(bb_n)
meas tran offset_avg avg diff from=0.5u to=1.5u
let offset_mv = offset_avg*1e3
echo "offset_mv = $&offset_mv"
let cm = (v(bb_p) + v(bb_n))/2
meas tran cm_avg avg cm from=0.5u to=1.5u
echo "cm_v = $&cm_avg"
.endc
.end
