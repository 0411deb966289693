v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=lo_n}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=g_p}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=g_n}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vg}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=enb}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CLO1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=g_p}
T {1 pF, 2% loss into 20 fF of gates} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CLO2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=lo_n}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=g_n}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=RLO1 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=lo_p}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=lo_mid}
T {200 ohm, half of the 400 ohm termination} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 0 0 0 {name=RLO2 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=lo_n}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=lo_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vssa}
T {clamps the gates off in power-down} 1240 40 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=lo_p}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=vssa}
T {estimated wire load with pad} 1540 40 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 0 220 0 1 {name=l15 lab=lo_n}
C {lab_pin.sym} 0 280 0 1 {name=l16 lab=vssa}
T {estimated wire load with pad} 40 290 0 0 0.2 0.2 {}
