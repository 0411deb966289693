antsubrx conversion gain at both ends of the band, from the operating point at the final code
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/lo_input.spice
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/tia.spice
.include $ROOT/build/xschem/trim_dac.spice
.include $ROOT/build/xschem/comparator.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* mid-scale code with the half step released, as after calibration
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0

vlo lo_src 0 sin(0 0.632 200meg)
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun

* -70 dBm at 401 MHz and at 406 MHz from 50 ohm, into IFs of 1 MHz and 6 MHz
vrf_low rf_src rf_mid sin(0 200u 401meg)
vrf_high rf_mid 0 sin(0 200u 406meg)
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source

* channel signal path with the precharge released
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xlo lo_p lo_n g_p g_n vg enb 0 lo_input
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix 0 vdda 0 mixer
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
xcmp bb_p bb_n 0 0 cmp_out ib_cmp vdda 0 comparator
cbp bb_p 0 2p
cbn bb_n 0 2p

* the step is set by the truncation error up to 100 ps at reltol 3e-4; against 50 ps at reltol 1e-4
* the gain moved by less than 0.02 dB at tt (doc/notes.md)
.option reltol=3e-4 klu

.control
save v(bb_p) v(bb_n)
tran 50p 2u 0 100p
let diff = v(bb_p) - v(bb_n)

* each tone by its own Fourier integral over whole periods of both IFs
let cos_low = diff * cos(2*pi*1e6*time)
let sin_low = diff * sin(2*pi*1e6*time)
let cos_high = diff * cos(2*pi*6e6*time)
let sin_high = diff * sin(2*pi*6e6*time)
meas tran cl integ cos_low from=1u to=2u
meas tran sl integ sin_low from=1u to=2u
meas tran ch integ cos_high from=1u to=2u
meas tran sh integ sin_high from=1u to=2u
let amp_low = 2 * sqrt(cl^2 + sl^2) / 1e-6
let amp_high = 2 * sqrt(ch^2 + sh^2) / 1e-6
let conv_gain_db = 20*log10(amp_low/100e-6)
let conv_gain_406_db = 20*log10(amp_high/100e-6)
echo "conv_gain_db = $&conv_gain_db"
echo "conv_gain_406_db = $&conv_gain_406_db"
.endc
.end
