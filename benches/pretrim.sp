antsubrx pre-trim output offset with the LO running and the RF terminated
.include $ROOT/benches/application.inc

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

xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xlo lo_p lo_n g_p g_n vg enb 0 lo_input
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix vdda 0 mixer
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
xcmp bb_p bb_n 0 0 cmp_out ib_cmp vdda 0 comparator
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
save v(bb_p) v(bb_n)
tran 50p 2u 0 50p
let diff = v(bb_p) - v(bb_n)
meas tran offset_avg avg diff from=1u to=2u
let offset_mv = offset_avg*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
