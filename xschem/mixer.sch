v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -200 220 0 0 {name=p2 lab=rf_n}
C {iopin.sym} 440 -100 0 1 {name=p3 lab=if_p}
C {iopin.sym} 440 100 0 1 {name=p4 lab=if_n}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=g_p}
C {ipin.sym} -200 0 0 0 {name=p6 lab=g_n}
C {iopin.sym} 1230 -200 0 1 {name=p7 lab=vg}
C {ipin.sym} 1230 -40 0 1 {name=p8 lab=vcm}
C {ipin.sym} 910 -240 0 0 {name=p9 lab=ib}
C {ipin.sym} -200 40 0 0 {name=p10 lab=pch}
C {iopin.sym} 910 -360 0 0 {name=p11 lab=vdda}
C {iopin.sym} 960 40 0 1 {name=p12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MSW1 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=vssa}
T {0.75 kohm per
side at tt} -40 -280 0 0 0.2 0.2 {}
N 20 -190 20 -220 {lab=rf_p}
N 20 -130 20 -100 {lab=if_p}
N -20 -160 -50 -160 {lab=g_p}
N -50 -160 -50 -40 {lab=g_p}
C {sky130_fd_pr/nfet_01v8.sym} 140 -160 0 0 {name=MSW2 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -160 0 1 {name=l2 lab=vssa}
T {antiphase twin
of MSW1} 100 -280 0 0 0.2 0.2 {}
N 160 -190 160 -220 {lab=rf_p}
N 160 -130 160 -100 {lab=if_p}
N 120 -160 90 -160 {lab=g_n}
N 90 -160 90 0 {lab=g_n}
C {sky130_fd_pr/nfet_01v8.sym} 280 -160 0 0 {name=MPC1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -160 0 1 {name=l3 lab=vssa}
T {settles pins and
trap in tens of ns} 240 -280 0 0 0.2 0.2 {}
N 300 -190 300 -220 {lab=rf_p}
N 300 -130 300 -100 {lab=if_p}
N 260 -160 230 -160 {lab=pch}
N 230 -160 230 40 {lab=pch}
N -200 -220 20 -220 {lab=rf_p}
N 20 -220 160 -220 {lab=rf_p}
N 160 -220 300 -220 {lab=rf_p}
N 20 -100 160 -100 {lab=if_p}
N 160 -100 300 -100 {lab=if_p}
N 300 -100 440 -100 {lab=if_p}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 2 1 {name=MSW3 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vssa}
T {matched
to MSW1} -40 240 0 0 0.2 0.2 {}
N 20 190 20 220 {lab=rf_n}
N 20 130 20 100 {lab=if_n}
N -20 160 -50 160 {lab=g_p}
N -50 160 -50 -40 {lab=g_p}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 2 1 {name=MSW4 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 160 0 1 {name=l5 lab=vssa}
T {antiphase twin
of MSW3} 100 240 0 0 0.2 0.2 {}
N 160 190 160 220 {lab=rf_n}
N 160 130 160 100 {lab=if_n}
N 120 160 90 160 {lab=g_n}
N 90 160 90 0 {lab=g_n}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 2 1 {name=MPC2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 160 0 1 {name=l6 lab=vssa}
T {matched
to MPC1} 240 240 0 0 0.2 0.2 {}
N 300 190 300 220 {lab=rf_n}
N 300 130 300 100 {lab=if_n}
N 260 160 230 160 {lab=pch}
N 230 160 230 40 {lab=pch}
N -200 220 20 220 {lab=rf_n}
N 20 220 160 220 {lab=rf_n}
N 160 220 300 220 {lab=rf_n}
N 20 100 160 100 {lab=if_n}
N 160 100 300 100 {lab=if_n}
N 300 100 440 100 {lab=if_n}
N -200 -40 -50 -40 {lab=g_p}
N -50 -40 540 -40 {lab=g_p}
N -200 0 90 0 {lab=g_n}
N 90 0 720 0 {lab=g_n}
N -200 40 230 40 {lab=pch}
C {sky130_fd_pr/res_high_po.sym} 540 -120 0 0 {name=RG1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -120 0 0 {name=RG2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -120 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 700 -120 0 0 {name=l8 lab=vssa}
T {17 kohm, light
LO load} 470 -80 0 0 0.2 0.2 {}
T {matched
to RG1} 730 -80 0 0 0.2 0.2 {}
N 540 -90 540 -40 {lab=g_p}
N 720 -90 720 0 {lab=g_n}
N 540 -150 540 -200 {lab=vg}
N 720 -150 720 -200 {lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -120 0 0 {name=CVG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF holds vg
against LO feedthrough} 870 -70 0 0 0.2 0.2 {}
N 860 -150 860 -200 {lab=vg}
N 860 -90 860 40 {lab=vssa}
N 960 40 860 40 {lab=vssa}
N 540 -200 720 -200 {lab=vg}
N 720 -200 860 -200 {lab=vg}
N 860 -200 1130 -200 {lab=vg}
N 1130 -200 1230 -200 {lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 1010 -300 0 1 {name=MPB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1110 -300 0 0 {name=MPR L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 990 -300 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 1130 -300 0 1 {name=l10 lab=vdda}
T {10 uA reference diode} 930 -420 0 0 0.2 0.2 {}
T {6 uA feed, vg settles
in about 0.5 us} 1090 -420 0 0 0.2 0.2 {}
N 910 -360 990 -360 {lab=vdda}
N 990 -360 1130 -360 {lab=vdda}
N 990 -360 990 -330 {lab=vdda}
N 1130 -360 1130 -330 {lab=vdda}
N 1030 -300 1060 -300 {lab=ib}
N 1060 -300 1090 -300 {lab=ib}
N 1060 -300 1060 -240 {lab=ib}
N 990 -270 990 -240 {lab=ib}
N 910 -240 990 -240 {lab=ib}
N 990 -240 1060 -240 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -100 0 0 {name=MREP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -100 0 1 {name=l11 lab=vssa}
T {0.75 uA/um, gates
near threshold} 1140 -20 0 0 0.2 0.2 {}
N 1130 -270 1130 -200 {lab=vg}
N 1130 -200 1130 -170 {lab=vg}
N 1130 -170 1130 -130 {lab=vg}
N 1090 -100 1070 -100 {lab=vg}
N 1070 -100 1070 -170 {lab=vg}
N 1070 -170 1130 -170 {lab=vg}
N 1130 -70 1130 -40 {lab=vcm}
N 1130 -40 1230 -40 {lab=vcm}
