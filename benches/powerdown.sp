antsubrx power-down current with the LO and the calibration clock stopped
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/lo_input.spice
.include $ROOT/build/xschem/tia.spice
.include $ROOT/build/xschem/trim_dac.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/spice/sar_ctrl.spice
.include $ROOT/spice/antsubrx_analog.spice
.include $ROOT/spice/antsubrx.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_supply 0 {vdd}

* en held low, clock stopped low, LO and RF silent
ven en_src 0 0
ren en_src en 100
vclk clk_src 0 0
rclk clk_src clk_cal 100
vlo lo_src 0 0
rlo lo_src lo_in 50
xlobal lo_in lo_p lo_n lo_balun
vrf rf_src 0 0
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source

xdut rf_p rf_n lo_p lo_n iref clk_cal en bb_p bb_n cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 vddd 0 antsubrx
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
save i(vdda) i(vddd) v(xdut.iref)
tran 1n 2u
meas tran idd_avg avg i(vdda) from=1u to=2u
meas tran iddd_avg avg i(vddd) from=1u to=2u
let idd_ua = -idd_avg*1e6
let logic_leakage_ua = -iddd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "logic_leakage_ua = $&logic_leakage_ua"
.endc
.end
