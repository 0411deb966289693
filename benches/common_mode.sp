antsubrx output common mode with the LO running and the RF terminated
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* trim at mid-scale with the search's half step, as before the MSB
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

* The common mode settles within 0.1 us of the LO start, while the differential offset
* drifts for microseconds, so this run is much shorter than the pre-trim one.
.option reltol=3e-4

.control
save v(bb_p) v(bb_n)
tran 50p 0.2u 0 200p
let cm = (v(bb_p) + v(bb_n))/2
meas tran cm_avg avg cm from=0.1u to=0.2u
meas tran cm_early avg cm from=0.1u to=0.15u
let cm_drift = abs(cm_avg - cm_early)
if cm_drift gt 1e-3
  echo "common mode still moving: $&cm_drift V"
  quit 1
end
echo "cm_v = $&cm_avg"
.endc
.end
