antsubrx headroom: smallest V_DS - V_DSsat over pairs, tails, loads, bleeds, mirrors, DAC sources, the latch pair and the replica feed
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/lo_input.spice

* The drawn cells whose margins are read here come from their schematics under their own names,
* because an extraction renumbers the devices. It adds capacitance only, so the operating point
* is the same.
.include $ROOT/build/xschem/bias_op.spice
.include $ROOT/build/xschem/mixer_op.spice
.include $ROOT/build/xschem/tia_op.spice
.include $ROOT/build/xschem/trim_dac_op.spice
.include $ROOT/build/xschem/comparator_op.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* trim at mid-scale, preamp on, comparator reset
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}
vpre pre_en 0 {vdd}
vclk clk 0 0

* LO stopped: the gates sit at vg, the mean of their swing
rlo lo_in 0 50
xlobal lo_in lo_p lo_n lo_balun
rrf rf_in 0 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source

xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias_op
xlo lo_p lo_n g_p g_n vg enb 0 lo_input
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix 0 vdda 0 mixer_op
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia_op
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac_op
xcmp bb_p bb_n clk pre_en cmp_out ib_cmp vdda 0 comparator_op
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
op
set worst_name = none
let worst = 10
foreach device xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xmn2.msky130_fd_pr__nfet_01v8 xbias.xmn3.msky130_fd_pr__nfet_01v8 xbias.xmn4.msky130_fd_pr__nfet_01v8 xbias.xmn5.msky130_fd_pr__nfet_01v8 xmix.xmpr.msky130_fd_pr__pfet_01v8 xtia.xmtail.msky130_fd_pr__pfet_01v8 xtia.xmbldp.msky130_fd_pr__pfet_01v8 xtia.xmbldn.msky130_fd_pr__pfet_01v8 xtia.xmsrcp.msky130_fd_pr__pfet_01v8 xtia.xmsrcn.msky130_fd_pr__pfet_01v8 xtia.xmctail.msky130_fd_pr__pfet_01v8 xtia.xmctailr.msky130_fd_pr__pfet_01v8 xtia.xminp.msky130_fd_pr__pfet_01v8_lvt xtia.xminn.msky130_fd_pr__pfet_01v8_lvt xtia.xmldp.msky130_fd_pr__nfet_01v8_lvt xtia.xmldn.msky130_fd_pr__nfet_01v8_lvt xtia.xmoutp.msky130_fd_pr__nfet_01v8_lvt xtia.xmoutn.msky130_fd_pr__nfet_01v8_lvt xtia.xmcms.msky130_fd_pr__pfet_01v8_lvt xtia.xmcmr.msky130_fd_pr__pfet_01v8_lvt xdac.xmu0_0.msky130_fd_pr__pfet_01v8 xdac.xmu1_0.msky130_fd_pr__pfet_01v8 xdac.xmu2_0.msky130_fd_pr__pfet_01v8 xdac.xmu3_0.msky130_fd_pr__pfet_01v8 xdac.xmu4_0.msky130_fd_pr__pfet_01v8 xdac.xmu5_0.msky130_fd_pr__pfet_01v8 xdac.xmcp.msky130_fd_pr__nfet_01v8 xdac.xmcn.msky130_fd_pr__nfet_01v8 xcmp.xmt1.msky130_fd_pr__pfet_01v8_lvt xcmp.xmt2.msky130_fd_pr__pfet_01v8_lvt xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt xcmp.xm1b.msky130_fd_pr__pfet_01v8_lvt xcmp.xm2a.msky130_fd_pr__pfet_01v8_lvt xcmp.xm2b.msky130_fd_pr__pfet_01v8_lvt xcmp.xmsa.msky130_fd_pr__pfet_01v8_lvt xcmp.xmsb.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
  echo "headroom $device $&margin"
  if margin lt worst
    let worst = margin
    set worst_name = $device
  end
end
let margin_mv = worst*1e3
echo "worst device: $worst_name"
echo "margin_mv = $&margin_mv"
let vcm_v = v(vcm)
let vg_v = v(vg)
echo "vcm_v = $&vcm_v"
echo "vg_v = $&vg_v"
.endc
.end
