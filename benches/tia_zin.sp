antsubrx tia input impedance at 1 MHz
.include $ROOT/benches/application.inc

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia

* loads: pads, comparator preamp gates, trim dac outputs
cbb_p bb_p 0 2p
cbb_n bb_n 0 2p
xpre_p pre_s bb_p pre_s pre_s sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xpre_n pre_s bb_n pre_s pre_s sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
vpre pre_s 0 1.1
cdac_p if_p 0 50f
cdac_n if_n 0 50f

* half an ampere into if_p and out of if_n, so v(if_p, if_n) is the impedance of one side
iin_p 0 if_p dc 0 ac 0.5
iin_n 0 if_n dc 0 ac -0.5

.control
save v(if_p) v(if_n) v(bb_p) v(bb_n)
ac lin 1 1meg 1meg
let zin = v(if_p) - v(if_n)
let zin_mag = mag(zin)
let zin_phase = 180/pi*ph(zin)
echo "zin_ohm = $&zin_mag"
echo "zin_phase_deg = $&zin_phase"
.endc
.end
