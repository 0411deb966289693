antsubrx tia loop stability by Middlebrook double injection
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/trim_dac.spice
.include $ROOT/build/xschem/comparator.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* silent terminated rf input
rrf rf_in 0 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network

xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix 0 vdda 0 mixer

* gate level reference from an idle copy of the mixer
* Its gates sit on its own vg, so no current flows in its gate resistors.
* its replica current returns through a copy of vcm, so that vcm itself carries only the real mixer's
evcm_copy vcm_copy 0 vcm 0 1
xmixref vcm_copy vcm_copy vcm_copy vcm_copy vg_ref vg_ref vg_ref vcm_copy ib_ref 0 vdda 0 mixer
iref_mix ib_ref 0 10u

* frozen switch gates, vgon is set to +0.45 (on) or -0.45 (off)
egp g_p g_p_ofs vg_ref 0 1
vgon g_p_ofs 0 0.45
egn g_n g_n_ofs vg_ref 0 1
vgoff g_n_ofs 0 -0.45

* the loop is broken between the output stage (drv) and the output nodes (bb), which the channel joins
xtia if_p if_n bb_p bb_n drv_p drv_n vcm ib_tia en enb vdda 0 tia
vinj_p bb_p drv_p dc 0 ac 0
vinj_n bb_n drv_n dc 0 ac 0
iinj_p 0 bb_p dc 0 ac 0
iinj_n 0 bb_n dc 0 ac 0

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

.control
save v(bb_p) v(bb_n) v(drv_p) v(drv_n) v(if_p) v(if_n) v(vg_ref) i(vinj_p) i(vinj_n)
set lm_valid = 1
op
echo "vcm_out = $&v(bb_p)"
echo "vg_ref = $&v(vg_ref)"

* one ac run per injection, state and mode: ac1 to ac8
foreach gate 0.45 -0.45
  alter vgon dc = $gate
  foreach sign -1 1
    alter vinj_p acmag = 1
    alter vinj_n acmag = $sign
    ac dec 40 1k 2g
    alter vinj_p acmag = 0
    alter vinj_n acmag = 0
    alter iinj_p acmag = 1
    alter iinj_n acmag = $sign
    ac dec 40 1k 2g
    alter iinj_p acmag = 0
    alter iinj_n acmag = 0
  end
end

* margins, computed in ngspice by meas in benches/loop_margin.ctl
* antiphase injection (sign -1) gives the differential loop, in phase the common-mode loop
set lm_worst = 1000
set lm_sign = -1
foreach pair 1 5
  let lm_i = $pair + 1
  setplot ac$&lm_i
  let lm_tv = -(ac{$pair}.v(drv_p) + $lm_sign*ac{$pair}.v(drv_n))/(ac{$pair}.v(bb_p) + $lm_sign*ac{$pair}.v(bb_n))
  let lm_ir = i(vinj_p) + $lm_sign*i(vinj_n)
  let lm_ti = lm_ir/(2 - lm_ir)
  source $ROOT/benches/loop_margin.ctl
end
set pm_dm = $lm_worst

set lm_worst = 1000
set lm_sign = 1
foreach pair 3 7
  let lm_i = $pair + 1
  setplot ac$&lm_i
  let lm_tv = -(ac{$pair}.v(drv_p) + $lm_sign*ac{$pair}.v(drv_n))/(ac{$pair}.v(bb_p) + $lm_sign*ac{$pair}.v(bb_n))
  let lm_ir = i(vinj_p) + $lm_sign*i(vinj_n)
  let lm_ti = lm_ir/(2 - lm_ir)
  source $ROOT/benches/loop_margin.ctl
end
set pm_cm = $lm_worst

if $lm_valid = 1
  echo "pm_dm_deg = $pm_dm"
  echo "pm_cm_deg = $pm_cm"
end
.endc
.end
