antsubrx tia input impedance at 1 MHz
.include $ROOT/benches/application.inc

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia

* the mixer's replica current sets vcm, as in the channel; this copy's switches have both ends
* on vcm and its gates on its own vg, so they carry no current and leave if_p and if_n alone
xmix vcm vcm vcm vcm vg vg vg vcm ib_mix 0 vdda 0 mixer

* loads: pads, the comparator with its preamp on, the trim DAC at mid-scale
cbb_p bb_p 0 2p
cbb_n bb_n 0 2p
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}
vpre pre_en 0 {vdd}
vclk cmp_clk 0 0
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
xcmp bb_p bb_n cmp_clk pre_en cmp_out ib_cmp vdda 0 comparator

* half an ampere into if_p and out of if_n, so v(if_p, if_n) is the impedance of one side
iin_p 0 if_p dc 0 ac 0.5
iin_n 0 if_n dc 0 ac -0.5

.control
save v(if_p) v(if_n) v(bb_p) v(bb_n) v(vcm)
op
let vcm_dc = v(vcm)
echo "vcm_v = $&vcm_dc"
ac lin 1 1meg 1meg
let zin = v(if_p) - v(if_n)
let zin_mag = mag(zin)
let zin_phase = 180/pi*ph(zin)
echo "zin_ohm = $&zin_mag"
echo "zin_phase_deg = $&zin_phase"
.endc
.end
