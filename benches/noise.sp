antsubrx noise figure estimate from .noise with the switches frozen
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate: circuit noise at the IF with the switches frozen on, against the
* 50 ohm source noise of both sidebands carried by the conversion gain of copy a
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0

* copy a: LO running, 401 MHz at -70 dBm into the 1 MHz IF at which the noise is taken
vlo lo_src 0 sin(0 0.632 200meg)
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun
vrfa rfa_src 0 sin(0 200u 401meg)
rrfa rfa_src rfa_in 50
xrfbala rfa_in bala_p bala_n rf_balun
xrfneta bala_p bala_n rfa_p rfa_n rf_network
xiref_a vdda vref_supply iref_a iref_source
xana rfa_p rfa_n lo_p lo_n iref_a en enb t0 t1 t2 t3 t4 t5 half 0 0 0 cmpa_out bba_p bba_n vdda 0 antsubrx_analog
cbap bba_p 0 2p
cban bba_n 0 2p

* copy b: gates frozen with one switch of each side on
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xmix rf_p rf_n if_p if_n gf_p gf_n vg vcm ib_mix 0 vdda 0 mixer
egp gf_p vg_high vg 0 1
egn gf_n vg_low vg 0 1
vgp vg_high 0 0.45
vgn vg_low 0 -0.45
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
xcmp bb_p bb_n 0 0 cmp_out ib_cmp vdda 0 comparator
cbp bb_p 0 2p
cbn bb_n 0 2p

* the step is set by the truncation error up to 100 ps at reltol 3e-4; against 50 ps at reltol 1e-4
* the gain moved by less than 0.02 dB at tt (doc/notes.md)
.option reltol=3e-4

.control
noise v(bb_p,bb_n) vrf dec 1 1meg 1meg
setplot noise1
let circuit = onoise_spectrum^2
let output_nv = onoise_spectrum*1e9
echo "output_nv = $&output_nv"

* KLU only after the noise analysis, which it breaks
option klu
save v(bba_p) v(bba_n)
tran 50p 1.5u 0 100p
let diff = v(bba_p) - v(bba_n)
let cosine = diff * cos(2*pi*1e6*time)
let sine = diff * sin(2*pi*1e6*time)
meas tran cos_part integ cosine from=0.5u to=1.5u
meas tran sin_part integ sine from=0.5u to=1.5u
let amplitude = 2 * sqrt(cos_part^2 + sin_part^2) / 1e-6
let gain_db = 20*log10(amplitude/100e-6)
echo "gain_estimate_db = $&gain_db"

let source_one = 4 * 1.380649e-23 * 290 * 50 * (amplitude/200e-6)^2
let nf_db = 10*log10((noise1.circuit + 2*source_one) / source_one)
echo "nf_db = $&nf_db"
.endc
.end
