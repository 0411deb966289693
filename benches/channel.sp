antsubrx channel from power-down: calibration, drift, supply current, conversion gain, LO drive and fundamental rejection
.include $ROOT/benches/application.inc
.include $ROOT/spice/sar_ctrl.spice
.include $ROOT/spice/antsubrx_analog.spice
.include $ROOT/spice/antsubrx.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_supply 0 {vdd}

* en rises 1 ns ahead of the first clock edge, the phase that leaves the least settling time
ven en_src 0 pwl(0 0 1n 0 1.2n {vddd})
ren en_src en 100
vclk clk_src 0 pulse(0 {vddd} 2n 0.2n 0.2n 249.8n 500n)
rclk clk_src clk_cal 100

* LO: 0 dBm from 50 ohm
vlo lo_src 0 sin(0 0.632 200meg)
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun

* RF: terminated and silent through calibration, then -70 dBm at 401, 406 and 202 MHz
* 202 MHz reaches the IF (at 2 MHz) only through an f_LO term of the switch conductance
vrf1 rf_src rf_mid sin(0 200u 401meg 7.1u)
vrf2 rf_mid rf_low sin(0 200u 406meg 7.1u)
vrf3 rf_low 0 sin(0 200u 202meg 7.1u)
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network

xiref vdda vref_supply iref iref_source

xdut rf_p rf_n lo_p lo_n iref clk_cal en bb_p bb_n cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 vddd 0 antsubrx

* loads
cbp bb_p 0 2p
cbn bb_n 0 2p
cdone cal_done 0 10f
ct5 trim5 0 10f
ct4 trim4 0 10f
ct3 trim3 0 10f
ct2 trim2 0 10f
ct1 trim1 0 10f
ct0 trim0 0 10f

* without tmax ngspice holds the step at the 50 ps output step. Up to 200 ps the truncation
* error sets it, and at reltol 1e-4 that costs more rejected steps than it saves. Against
* reltol 1e-4, 5e-4 takes 46% fewer steps and moved the offset and drift by under 0.002 mV at
* tt; KLU saves another 8% with the same figures (doc/notes.md).
.option reltol=5e-4 klu

.control
* ngspice cuts trtol to 1 for a deck with XSPICE devices (the SAR's bridges). At 2 it moved the
* gains by 0.011 dB and the offset and drift by 0.002 mV at tt with 13% less CPU; 3 moved the
* gains by 0.025 dB.
set xtrtol=2
save v(rf_in) v(xdut.xana.g_p) v(xdut.xana.g_n)
save v(bb_p) v(bb_n) v(en) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdda)
tran 50p 10.1u 0 200p
linearize
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(bb_p) v(bb_n) v(en) v(cal_done) i(vdda) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(rf_in) v(xdut.xana.g_p) v(xdut.xana.g_n)
.endc
.end
