v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=enb}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=ib_mix}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=ib_tia}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=ib_dac}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ib_cmp}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vdda}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSW L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {lvt and wide, so iref stays low at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {10 uA reference diode, low Vgs for iref headroom} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {pulls the mirror gate low in power-down} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ib_mix}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {mixer reference} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ib_tia}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {TIA reference} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ib_dac}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {DAC reference} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=ib_cmp}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
T {comparator reference} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=pvcm}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vssa}
T {vcm branch} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP5 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=pvcm}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=pvcm}
C {lab_pin.sym} 620 220 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vdda}
T {vcm mirror diode} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MP6 L=1 W=4.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=pvcm}
C {lab_pin.sym} 920 220 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vdda}
T {4.6 uA, the replica adds about 6.7 uA} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=RVCM W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 1200 280 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 1180 250 0 0 {name=l43 lab=vssa}
T {about 35 kohm, vcm 0.4 V with the replica current} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l44 lab=vcm}
C {lab_pin.sym} 1500 280 0 1 {name=l45 lab=vssa}
T {1.8 pF filters LO ripple from the replica} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 470 0 1 {name=l46 lab=nref}
C {lab_pin.sym} 0 530 0 1 {name=l47 lab=vssa}
T {estimated wire load} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 300 470 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} 300 530 0 1 {name=l49 lab=vssa}
T {estimated wire load} 340 540 0 0 0.2 0.2 {}
