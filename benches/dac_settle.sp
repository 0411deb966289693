antsubrx trim DAC settling after a 16-code step, LO running and RF terminated
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* code 32 to 48 at 1 us, as a SAR trial step of the second bit
vt5 t5 0 {vdd}
vt4 t4 0 pwl(0 0 1u 0 1.0001u {vdd})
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

xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 0 cmp_out bb_p bb_n vdda 0 antsubrx_analog
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
save v(bb_p) v(bb_n)
tran 50p 3u 0 50p
let diff = v(bb_p) - v(bb_n)
meas tran before avg diff from=0.9u to=1u
meas tran strobe avg diff from=1.245u to=1.25u
meas tran final avg diff from=2.5u to=3u
let step_mv = (final - before)*1e3
let error_mv = abs(strobe - final)*1e3
echo "step_mv = $&step_mv"
echo "error_mv = $&error_mv"
.endc
.end
