v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -280 0 0 {name=p1 lab=iref}
C {ipin.sym} -900 -200 0 0 {name=p2 lab=en}
C {ipin.sym} -900 100 0 0 {name=p3 lab=enb}
C {opin.sym} 1340 -200 0 0 {name=p4 lab=vcm}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=ib_mix}
C {iopin.sym} 120 -40 0 0 {name=p6 lab=ib_tia}
C {iopin.sym} 320 -40 0 0 {name=p7 lab=ib_dac}
C {iopin.sym} 520 -40 0 0 {name=p8 lab=ib_cmp}
C {iopin.sym} -900 -400 0 1 {name=p9 lab=vdda}
C {iopin.sym} -900 300 0 1 {name=p10 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -200 0 0 {name=MSW L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 -200 0 1 {name=l1 lab=vssa}
T {lvt and wide, so iref
stays low at ss_cold} -300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 1 {name=MN0 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 100 0 0 {name=l2 lab=vssa}
T {10 uA reference diode, low Vgs
for iref headroom, 24 um2 mirrors
for the replica current match} -560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 100 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 100 0 1 {name=l3 lab=vssa}
T {pulls the mirror gate
low in power-down} -800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 100 0 0 {name=MN1 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 100 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 20 100 0 0 {name=MN2 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 100 0 1 {name=l5 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MN3 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l6 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MN4 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 100 0 1 {name=l7 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MN5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 820 0 0 0 {name=RVCM W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
T {2 of 9 units of 10 kohm,
so vcm is 2/9 of vdda
at any resistor corner} 835 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 0 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF filters LO
ripple from the replica} 1035 45 0 0 0.2 0.2 {}
C {lab_wire.sym} -400 -120 0 1 {name=l12 lab=nref}
N -900 -400 680 -400 {lab=vdda}
N 680 -400 820 -400 {lab=vdda}
N -900 -280 -400 -280 {lab=iref}
N -400 -280 -400 -230 {lab=iref}
N -900 -200 -440 -200 {lab=en}
N -400 -170 -400 0 {lab=nref}
N -400 0 -400 40 {lab=nref}
N -400 40 -400 70 {lab=nref}
N -400 0 -620 0 {lab=nref}
N -620 0 -620 70 {lab=nref}
N -400 40 -340 40 {lab=nref}
N -340 40 -340 100 {lab=nref}
N -360 100 -340 100 {lab=nref}
N -340 100 -340 170 {lab=nref}
N -340 170 -200 170 {lab=nref}
N -200 170 0 170 {lab=nref}
N 0 170 200 170 {lab=nref}
N 200 170 400 170 {lab=nref}
N 400 170 640 170 {lab=nref}
N -200 100 -200 170 {lab=nref}
N 0 100 0 170 {lab=nref}
N 200 100 200 170 {lab=nref}
N 400 100 400 170 {lab=nref}
N 640 100 640 170 {lab=nref}
N -900 100 -660 100 {lab=enb}
N -900 300 -620 300 {lab=vssa}
N -620 300 -400 300 {lab=vssa}
N -400 300 -160 300 {lab=vssa}
N -160 300 40 300 {lab=vssa}
N 40 300 240 300 {lab=vssa}
N 240 300 440 300 {lab=vssa}
N 440 300 680 300 {lab=vssa}
N 680 300 820 300 {lab=vssa}
N 820 300 1020 300 {lab=vssa}
N 1020 300 1660 300 {lab=vssa}
N -620 130 -620 300 {lab=vssa}
N -400 130 -400 300 {lab=vssa}
N -160 130 -160 300 {lab=vssa}
N 40 130 40 300 {lab=vssa}
N 240 130 240 300 {lab=vssa}
N 440 130 440 300 {lab=vssa}
N 680 130 680 300 {lab=vssa}
N 820 30 820 300 {lab=vssa}
N 1020 30 1020 300 {lab=vssa}
N -160 70 -160 -40 {lab=ib_mix}
N -160 -40 -80 -40 {lab=ib_mix}
N 40 70 40 -40 {lab=ib_tia}
N 40 -40 120 -40 {lab=ib_tia}
N 240 70 240 -40 {lab=ib_dac}
N 240 -40 320 -40 {lab=ib_dac}
N 440 70 440 -40 {lab=ib_cmp}
N 440 -40 520 -40 {lab=ib_cmp}
N 820 -200 1020 -200 {lab=vcm}
N 1020 -200 1340 -200 {lab=vcm}
N 820 -200 820 -30 {lab=vcm}
N 1020 -200 1020 -30 {lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 840 -370 0 1 {name=MPT L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l9 lab=vdda}
T {wide, about 0.6 kohm
against 70 kohm} 880 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -280 0 0 {name=RTOP W=1.41 L=308 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l10 lab=vssa}
T {7 units} 835 -290 0 0 0.2 0.2 {}
T {sinks the replica current,
2/3 of the reference} 700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -370 0 1 {name=MLP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 0 {name=l14 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -370 0 0 {name=MLP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -370 0 1 {name=l15 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -280 0 1 {name=MLN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -280 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -280 0 0 {name=MLN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -280 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 1520 -280 0 1 {name=l18 lab=en}
C {lab_pin.sym} 1620 -280 0 0 {name=l19 lab=enb}
T {en shifted to vdda, so that MPT
is off in power-down with vddd
below vdda} 1440 -520 0 0 0.2 0.2 {}
C {lab_wire.sym} 1100 -330 0 0 {name=l13 lab=lsa}
C {lab_wire.sym} 820 -320 0 1 {name=l20 lab=top}
C {lab_wire.sym} 1660 -315 0 1 {name=l21 lab=lsb}
N 820 -400 1660 -400 {lab=vdda}
N 820 -340 820 -310 {lab=top}
N 820 -250 820 -200 {lab=vcm}
N 680 70 680 -200 {lab=vcm}
N 680 -200 820 -200 {lab=vcm}
N 860 -370 900 -370 {lab=lsa}
N 900 -370 900 -330 {lab=lsa}
N 900 -330 1480 -330 {lab=lsa}
N 1480 -340 1480 -310 {lab=lsa}
N 1660 -340 1660 -310 {lab=lsb}
N 1520 -370 1660 -325 {lab=lsb}
N 1620 -370 1480 -325 {lab=lsa}
N 1480 -250 1480 300 {lab=vssa}
N 1660 -250 1660 300 {lab=vssa}
