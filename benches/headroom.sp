antsubrx headroom: smallest V_DS - V_DSsat over pairs, tails, loads, mirrors and the replica feed
.include $ROOT/benches/application.inc
.include $ROOT/spice/antsubrx_analog.spice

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

xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 clk pre_en cmp_out bb_p bb_n vdda 0 antsubrx_analog
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
op
set worst_name = none
let worst = 10
foreach device xana.xbias.xmn1.msky130_fd_pr__nfet_01v8 xana.xbias.xmn2.msky130_fd_pr__nfet_01v8 xana.xbias.xmn3.msky130_fd_pr__nfet_01v8 xana.xbias.xmn4.msky130_fd_pr__nfet_01v8 xana.xbias.xmn5.msky130_fd_pr__nfet_01v8 xana.xbias.xmp6.msky130_fd_pr__pfet_01v8 xana.xmix.xmpr.msky130_fd_pr__pfet_01v8 xana.xtia.xmtail.msky130_fd_pr__pfet_01v8 xana.xtia.xmsrcp.msky130_fd_pr__pfet_01v8 xana.xtia.xmsrcn.msky130_fd_pr__pfet_01v8 xana.xtia.xmctail.msky130_fd_pr__pfet_01v8 xana.xtia.xmctailr.msky130_fd_pr__pfet_01v8 xana.xtia.xminp.msky130_fd_pr__pfet_01v8_lvt xana.xtia.xminn.msky130_fd_pr__pfet_01v8_lvt xana.xtia.xmldp.msky130_fd_pr__nfet_01v8 xana.xtia.xmldn.msky130_fd_pr__nfet_01v8 xana.xtia.xmoutp.msky130_fd_pr__nfet_01v8_lvt xana.xtia.xmoutn.msky130_fd_pr__nfet_01v8_lvt xana.xtia.xmcms.msky130_fd_pr__pfet_01v8_lvt xana.xtia.xmcmr.msky130_fd_pr__pfet_01v8_lvt xana.xdac.xmu0_0.msky130_fd_pr__pfet_01v8 xana.xdac.xmu5_0.msky130_fd_pr__pfet_01v8 xana.xdac.xmcp.msky130_fd_pr__nfet_01v8 xana.xdac.xmcn.msky130_fd_pr__nfet_01v8 xana.xcmp.xmt1.msky130_fd_pr__pfet_01v8_lvt xana.xcmp.xmt2.msky130_fd_pr__pfet_01v8_lvt xana.xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt xana.xcmp.xm1b.msky130_fd_pr__pfet_01v8_lvt xana.xcmp.xm2a.msky130_fd_pr__pfet_01v8_lvt xana.xcmp.xm2b.msky130_fd_pr__pfet_01v8_lvt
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
let vcm_v = v(xana.vcm)
let vg_v = v(xana.vg)
echo "vcm_v = $&vcm_v"
echo "vg_v = $&vg_v"
.endc
.end
