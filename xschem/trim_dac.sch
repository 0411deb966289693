v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=t0}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=t1}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=t2}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=t3}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=t5}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=half}
C {iopin.sym} -400 -920 0 0 {name=p8 lab=iout_p}
C {iopin.sym} -400 -880 0 0 {name=p9 lab=iout_n}
C {iopin.sym} -400 -840 0 0 {name=p10 lab=ib}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=en}
C {ipin.sym} -400 -760 0 0 {name=p12 lab=enb}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -680 0 0 {name=p14 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mref L=15 W=1 nf=1 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
T {300 units give ib/300, one draw for all only scales the step} 40 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Moff L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdda}
T {pulls ib up, every source off} 240 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mu0_0 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=src0}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 -166 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=Msp0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l13 lab=src0}
C {lab_pin.sym} -420 -50 0 0 {name=l14 lab=t0}
C {lab_pin.sym} -380 -20 0 1 {name=l15 lab=iout_p}
C {lab_pin.sym} -380 -50 0 1 {name=l16 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 -16 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=Msn0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -80 0 1 {name=l17 lab=src0}
C {lab_pin.sym} -620 -50 0 0 {name=l18 lab=tb0}
C {lab_pin.sym} -580 -20 0 1 {name=l19 lab=iout_n}
C {lab_pin.sym} -580 -50 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=Mip0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} -1020 -200 0 0 {name=l22 lab=t0}
C {lab_pin.sym} -980 -170 0 1 {name=l23 lab=tb0}
C {lab_pin.sym} -980 -200 0 1 {name=l24 lab=vdda}
T {L=0.35, a short pfet leaks 57 nA at ff_hot} -960 -166 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -100 0 0 {name=Min0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=l25 lab=tb0}
C {lab_pin.sym} -1020 -100 0 0 {name=l26 lab=t0}
C {lab_pin.sym} -980 -70 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} -980 -100 0 1 {name=l28 lab=vssa}
T {minimum inverter} -960 -66 0 0 0.2 0.2 {}
C {capa.sym} -1200 -100 0 0 {name=Cw0 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 -130 0 1 {name=l29 lab=src0}
C {lab_pin.sym} -1200 -70 0 1 {name=l30 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mu1_0 L=15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=src1}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 234 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 350 0 0 {name=Msp1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l39 lab=src1}
C {lab_pin.sym} -420 350 0 0 {name=l40 lab=t1}
C {lab_pin.sym} -380 380 0 1 {name=l41 lab=iout_p}
C {lab_pin.sym} -380 350 0 1 {name=l42 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 384 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 350 0 0 {name=Msn1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 320 0 1 {name=l43 lab=src1}
C {lab_pin.sym} -620 350 0 0 {name=l44 lab=tb1}
C {lab_pin.sym} -580 380 0 1 {name=l45 lab=iout_n}
C {lab_pin.sym} -580 350 0 1 {name=l46 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 200 0 0 {name=Mip1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 170 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} -1020 200 0 0 {name=l48 lab=t1}
C {lab_pin.sym} -980 230 0 1 {name=l49 lab=tb1}
C {lab_pin.sym} -980 200 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 0 {name=Min1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 270 0 1 {name=l51 lab=tb1}
C {lab_pin.sym} -1020 300 0 0 {name=l52 lab=t1}
C {lab_pin.sym} -980 330 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} -980 300 0 1 {name=l54 lab=vssa}
T {minimum inverter} -960 334 0 0 0.2 0.2 {}
C {capa.sym} -1200 300 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 270 0 1 {name=l55 lab=src1}
C {lab_pin.sym} -1200 330 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mu2_0 L=15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=src2}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 634 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 750 0 0 {name=Msp2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l73 lab=src2}
C {lab_pin.sym} -420 750 0 0 {name=l74 lab=t2}
C {lab_pin.sym} -380 780 0 1 {name=l75 lab=iout_p}
C {lab_pin.sym} -380 750 0 1 {name=l76 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 784 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 750 0 0 {name=Msn2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 720 0 1 {name=l77 lab=src2}
C {lab_pin.sym} -620 750 0 0 {name=l78 lab=tb2}
C {lab_pin.sym} -580 780 0 1 {name=l79 lab=iout_n}
C {lab_pin.sym} -580 750 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 600 0 0 {name=Mip2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 570 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} -1020 600 0 0 {name=l82 lab=t2}
C {lab_pin.sym} -980 630 0 1 {name=l83 lab=tb2}
C {lab_pin.sym} -980 600 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 700 0 0 {name=Min2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 670 0 1 {name=l85 lab=tb2}
C {lab_pin.sym} -1020 700 0 0 {name=l86 lab=t2}
C {lab_pin.sym} -980 730 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} -980 700 0 1 {name=l88 lab=vssa}
T {minimum inverter} -960 734 0 0 0.2 0.2 {}
C {capa.sym} -1200 700 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 670 0 1 {name=l89 lab=src2}
C {lab_pin.sym} -1200 730 0 1 {name=l90 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mu3_0 L=15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 20 1030 0 1 {name=l93 lab=src3}
C {lab_pin.sym} 20 1000 0 1 {name=l94 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 1034 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1150 0 0 {name=Msp3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1120 0 1 {name=l123 lab=src3}
C {lab_pin.sym} -420 1150 0 0 {name=l124 lab=t3}
C {lab_pin.sym} -380 1180 0 1 {name=l125 lab=iout_p}
C {lab_pin.sym} -380 1150 0 1 {name=l126 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 1184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1150 0 0 {name=Msn3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1120 0 1 {name=l127 lab=src3}
C {lab_pin.sym} -620 1150 0 0 {name=l128 lab=tb3}
C {lab_pin.sym} -580 1180 0 1 {name=l129 lab=iout_n}
C {lab_pin.sym} -580 1150 0 1 {name=l130 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1000 0 0 {name=Mip3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 970 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} -1020 1000 0 0 {name=l132 lab=t3}
C {lab_pin.sym} -980 1030 0 1 {name=l133 lab=tb3}
C {lab_pin.sym} -980 1000 0 1 {name=l134 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1100 0 0 {name=Min3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1070 0 1 {name=l135 lab=tb3}
C {lab_pin.sym} -1020 1100 0 0 {name=l136 lab=t3}
C {lab_pin.sym} -980 1130 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} -980 1100 0 1 {name=l138 lab=vssa}
T {minimum inverter} -960 1134 0 0 0.2 0.2 {}
C {capa.sym} -1200 1100 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 1070 0 1 {name=l139 lab=src3}
C {lab_pin.sym} -1200 1130 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Mu4_0 L=15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 20 1430 0 1 {name=l143 lab=src4}
C {lab_pin.sym} 20 1400 0 1 {name=l144 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 1434 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1550 0 0 {name=Msp4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1520 0 1 {name=l205 lab=src4}
C {lab_pin.sym} -420 1550 0 0 {name=l206 lab=t4}
C {lab_pin.sym} -380 1580 0 1 {name=l207 lab=iout_p}
C {lab_pin.sym} -380 1550 0 1 {name=l208 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 1584 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1550 0 0 {name=Msn4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1520 0 1 {name=l209 lab=src4}
C {lab_pin.sym} -620 1550 0 0 {name=l210 lab=tb4}
C {lab_pin.sym} -580 1580 0 1 {name=l211 lab=iout_n}
C {lab_pin.sym} -580 1550 0 1 {name=l212 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1400 0 0 {name=Mip4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1370 0 1 {name=l213 lab=vdda}
C {lab_pin.sym} -1020 1400 0 0 {name=l214 lab=t4}
C {lab_pin.sym} -980 1430 0 1 {name=l215 lab=tb4}
C {lab_pin.sym} -980 1400 0 1 {name=l216 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1500 0 0 {name=Min4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1470 0 1 {name=l217 lab=tb4}
C {lab_pin.sym} -1020 1500 0 0 {name=l218 lab=t4}
C {lab_pin.sym} -980 1530 0 1 {name=l219 lab=vssa}
C {lab_pin.sym} -980 1500 0 1 {name=l220 lab=vssa}
T {minimum inverter} -960 1534 0 0 0.2 0.2 {}
C {capa.sym} -1200 1500 0 0 {name=Cw4 m=1 value=18f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 1470 0 1 {name=l221 lab=src4}
C {lab_pin.sym} -1200 1530 0 1 {name=l222 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mu5_0 L=15 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l223 lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l224 lab=ib}
C {lab_pin.sym} 20 1830 0 1 {name=l225 lab=src5}
C {lab_pin.sym} 20 1800 0 1 {name=l226 lab=vdda}
T {33.3 nA unit in m copies per bit, 1/15 for 2% unit sigma, saturated down to 1.2 V} 40 1834 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1950 0 0 {name=Msp5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1920 0 1 {name=l351 lab=src5}
C {lab_pin.sym} -420 1950 0 0 {name=l352 lab=t5}
C {lab_pin.sym} -380 1980 0 1 {name=l353 lab=iout_p}
C {lab_pin.sym} -380 1950 0 1 {name=l354 lab=vssa}
T {0.5/0.5 switch, fully on at 0.4 V} -360 1984 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1950 0 0 {name=Msn5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1920 0 1 {name=l355 lab=src5}
C {lab_pin.sym} -620 1950 0 0 {name=l356 lab=tb5}
C {lab_pin.sym} -580 1980 0 1 {name=l357 lab=iout_n}
C {lab_pin.sym} -580 1950 0 1 {name=l358 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1800 0 0 {name=Mip5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1770 0 1 {name=l359 lab=vdda}
C {lab_pin.sym} -1020 1800 0 0 {name=l360 lab=t5}
C {lab_pin.sym} -980 1830 0 1 {name=l361 lab=tb5}
C {lab_pin.sym} -980 1800 0 1 {name=l362 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1900 0 0 {name=Min5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1870 0 1 {name=l363 lab=tb5}
C {lab_pin.sym} -1020 1900 0 0 {name=l364 lab=t5}
C {lab_pin.sym} -980 1930 0 1 {name=l365 lab=vssa}
C {lab_pin.sym} -980 1900 0 1 {name=l366 lab=vssa}
T {minimum inverter} -960 1934 0 0 0.2 0.2 {}
C {capa.sym} -1200 1900 0 0 {name=Cw5 m=1 value=34f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -1200 1870 0 1 {name=l367 lab=src5}
C {lab_pin.sym} -1200 1930 0 1 {name=l368 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=Mh0 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l369 lab=vdda}
C {lab_pin.sym} -20 2300 0 0 {name=l370 lab=ib}
C {lab_pin.sym} 20 2330 0 1 {name=l371 lab=hmid}
C {lab_pin.sym} 20 2300 0 1 {name=l372 lab=vdda}
T {two units in series give I_unit/2} 40 2334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2450 0 0 {name=Mh1 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l373 lab=hmid}
C {lab_pin.sym} -20 2450 0 0 {name=l374 lab=ib}
C {lab_pin.sym} 20 2480 0 1 {name=l375 lab=srch}
C {lab_pin.sym} 20 2450 0 1 {name=l376 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 2450 0 0 {name=Mhp L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2420 0 1 {name=l377 lab=srch}
C {lab_pin.sym} -420 2450 0 0 {name=l378 lab=halfb}
C {lab_pin.sym} -380 2480 0 1 {name=l379 lab=iout_p}
C {lab_pin.sym} -380 2450 0 1 {name=l380 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -600 2450 0 0 {name=Mhn L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 2420 0 1 {name=l381 lab=srch}
C {lab_pin.sym} -620 2450 0 0 {name=l382 lab=half}
C {lab_pin.sym} -580 2480 0 1 {name=l383 lab=iout_n}
C {lab_pin.sym} -580 2450 0 1 {name=l384 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 2300 0 0 {name=Mhip L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 2270 0 1 {name=l385 lab=vdda}
C {lab_pin.sym} -1020 2300 0 0 {name=l386 lab=half}
C {lab_pin.sym} -980 2330 0 1 {name=l387 lab=halfb}
C {lab_pin.sym} -980 2300 0 1 {name=l388 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1000 2400 0 0 {name=Mhin L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 2370 0 1 {name=l389 lab=halfb}
C {lab_pin.sym} -1020 2400 0 0 {name=l390 lab=half}
C {lab_pin.sym} -980 2430 0 1 {name=l391 lab=vssa}
C {lab_pin.sym} -980 2400 0 1 {name=l392 lab=vssa}
T {minimum inverter} -960 2434 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Mcr L=15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l393 lab=vdda}
C {lab_pin.sym} -20 2800 0 0 {name=l394 lab=ib}
C {lab_pin.sym} 20 2830 0 1 {name=l395 lab=cmg}
C {lab_pin.sym} 20 2800 0 1 {name=l396 lab=vdda}
T {4 units feed the sink diode} 40 2834 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2950 0 0 {name=Mcd L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2920 0 1 {name=l397 lab=cmg}
C {lab_pin.sym} 180 2950 0 0 {name=l398 lab=cmg}
C {lab_pin.sym} 220 2980 0 1 {name=l399 lab=vssa}
C {lab_pin.sym} 220 2950 0 1 {name=l400 lab=vssa}
T {weak inversion diode} 240 2984 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2950 0 0 {name=Mcp L=8 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2920 0 1 {name=l401 lab=iout_p}
C {lab_pin.sym} 380 2950 0 0 {name=l402 lab=cmg}
C {lab_pin.sym} 420 2980 0 1 {name=l403 lab=vssa}
C {lab_pin.sym} 420 2950 0 1 {name=l404 lab=vssa}
T {8 diode fingers, 32 units, 0.1 V saturation} 440 2984 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2950 0 0 {name=Mcn L=8 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2920 0 1 {name=l405 lab=iout_n}
C {lab_pin.sym} 580 2950 0 0 {name=l406 lab=cmg}
C {lab_pin.sym} 620 2980 0 1 {name=l407 lab=vssa}
C {lab_pin.sym} 620 2950 0 1 {name=l408 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 2950 0 0 {name=Mcoff L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2920 0 1 {name=l409 lab=cmg}
C {lab_pin.sym} 780 2950 0 0 {name=l410 lab=enb}
C {lab_pin.sym} 820 2980 0 1 {name=l411 lab=vssa}
C {lab_pin.sym} 820 2950 0 1 {name=l412 lab=vssa}
T {holds the sinks off} 840 2984 0 0 0.2 0.2 {}
C {capa.sym} 1000 -600 0 0 {name=Cwib m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 -630 0 1 {name=l413 lab=ib}
C {lab_pin.sym} 1000 -570 0 1 {name=l414 lab=vssa}
C {capa.sym} 1000 2300 0 0 {name=Cwh m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 2270 0 1 {name=l415 lab=srch}
C {lab_pin.sym} 1000 2330 0 1 {name=l416 lab=vssa}
C {capa.sym} 1000 2800 0 0 {name=Cwcm m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 2770 0 1 {name=l417 lab=cmg}
C {lab_pin.sym} 1000 2830 0 1 {name=l418 lab=vssa}
C {capa.sym} 1200 2800 0 0 {name=Cwop m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 2770 0 1 {name=l419 lab=iout_p}
C {lab_pin.sym} 1200 2830 0 1 {name=l420 lab=vssa}
C {capa.sym} 1400 2800 0 0 {name=Cwon m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 2770 0 1 {name=l421 lab=iout_n}
C {lab_pin.sym} 1400 2830 0 1 {name=l422 lab=vssa}
T {estimated wire loads} 900 -700 0 0 0.2 0.2 {}
