v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=if_p}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=if_n}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=g_p}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=g_n}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vg}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=vcm}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=ib}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW1 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rf_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=if_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {switch, 1/g0 about 0.75 kohm per side at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSW2 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=rf_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=if_p}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {antiphase twin of MSW1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSW3 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=rf_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=g_p}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=if_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {switch, matched to MSW1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSW4 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=rf_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=g_n}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=if_n}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {antiphase twin of MSW3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MREP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {replica at 0.75 uA/um, gates sit near threshold} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {10 uA reference diode} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPR L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=vg}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {1.5 uA replica feed} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RG1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l29 lab=vg}
C {lab_pin.sym} 300 280 0 1 {name=l30 lab=g_p}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=vssa}
T {20 kohm, light load on the LO} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RG2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l32 lab=vg}
C {lab_pin.sym} 600 280 0 1 {name=l33 lab=g_n}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CVG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l35 lab=vg}
C {lab_pin.sym} 900 280 0 1 {name=l36 lab=vssa}
T {0.8 pF holds vg against LO feedthrough} 940 290 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 1200 220 0 1 {name=l37 lab=g_p}
C {lab_pin.sym} 1200 280 0 1 {name=l38 lab=vssa}
T {estimated wire load} 1240 290 0 0 0.2 0.2 {}
C {capa.sym} 1500 250 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1500 220 0 1 {name=l39 lab=g_n}
C {lab_pin.sym} 1500 280 0 1 {name=l40 lab=vssa}
T {estimated wire load} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CW3 m=1 value=15f}
C {lab_pin.sym} 0 470 0 1 {name=l41 lab=if_p}
C {lab_pin.sym} 0 530 0 1 {name=l42 lab=vssa}
T {estimated wire load} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=CW4 m=1 value=15f}
C {lab_pin.sym} 300 470 0 1 {name=l43 lab=if_n}
C {lab_pin.sym} 300 530 0 1 {name=l44 lab=vssa}
T {estimated wire load} 340 540 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 600 470 0 1 {name=l45 lab=rf_p}
C {lab_pin.sym} 600 530 0 1 {name=l46 lab=vssa}
T {estimated wire load with pad} 640 540 0 0 0.2 0.2 {}
C {capa.sym} 900 500 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 900 470 0 1 {name=l47 lab=rf_n}
C {lab_pin.sym} 900 530 0 1 {name=l48 lab=vssa}
T {estimated wire load with pad} 940 540 0 0 0.2 0.2 {}
