v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -400 100 0 0 {name=p2 lab=lo_n}
C {iopin.sym} 360 -140 0 1 {name=p3 lab=g_p}
C {iopin.sym} 360 40 0 1 {name=p4 lab=g_n}
C {iopin.sym} 360 180 0 1 {name=p5 lab=vg}
C {ipin.sym} -400 280 0 0 {name=p6 lab=enb}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -170 2 1 {name=CLO1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, 2% loss into 20 fF of gates;
top plate on the gate, so that the
bottom plate loads the LO source} 80 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 70 0 0 {name=CLO2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} -200 -120 0 0 {name=RLO1 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
T {200 ohm, half of the
400 ohm termination} -170 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -200 20 2 1 {name=RLO2 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 280 0 1 {name=l1 lab=vssa}
T {clamps the gates
off in power-down} 250 310 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 -50 0 1 {name=l4 lab=lo_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -20 0 0 {name=CLB model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
T {14.6 pF (55 ohm at 200 MHz) sets the
LO common mode, within 0.2 deg of a
grounded tap at every corner} -30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 10 1 0 {name=l5 lab=vssa}
N -400 -200 120 -200 {lab=lo_p}
N -200 -200 -200 -150 {lab=lo_p}
N 120 -140 360 -140 {lab=g_p}
N -200 -90 -200 -10 {lab=lo_mid}
N -200 -50 -60 -50 {lab=lo_mid}
N -400 100 120 100 {lab=lo_n}
N -200 100 -200 50 {lab=lo_n}
N 120 40 360 40 {lab=g_n}
N 220 250 220 180 {lab=vg}
N 220 180 360 180 {lab=vg}
N -400 280 180 280 {lab=enb}
N -400 360 220 360 {lab=vssa}
N 220 310 220 360 {lab=vssa}
