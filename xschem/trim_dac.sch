v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1800 -1100 0 0 {name=p1 lab=t0}
C {ipin.sym} -1800 -1070 0 0 {name=p2 lab=t1}
C {ipin.sym} -1800 -1040 0 0 {name=p3 lab=t2}
C {ipin.sym} -1800 -1010 0 0 {name=p4 lab=t3}
C {ipin.sym} -1800 -980 0 0 {name=p5 lab=t4}
C {ipin.sym} -1800 -950 0 0 {name=p6 lab=t5}
C {ipin.sym} -1800 -920 0 0 {name=p7 lab=half}
C {iopin.sym} 4360 -200 0 0 {name=p8 lab=iout_p}
C {iopin.sym} 4160 -160 0 0 {name=p9 lab=iout_n}
C {iopin.sym} -1800 -620 0 1 {name=p10 lab=ib}
C {ipin.sym} -1800 -700 0 0 {name=p11 lab=en}
C {ipin.sym} -1800 -400 0 0 {name=p12 lab=enb}
C {iopin.sym} -1800 -800 0 1 {name=p13 lab=vdda}
C {iopin.sym} -1800 60 0 1 {name=p14 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -700 0 1 {name=Mref L=15 W=1 nf=1 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -700 0 0 {name=l1 lab=vdda}
T {300 units, so one unit carries ib/300
and one draw for all only scales the step} -1250 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -700 0 0 {name=Moff L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1500 -700 0 1 {name=l2 lab=vdda}
T {pulls ib up, every source off} -1760 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -700 0 0 {name=Mu0_0 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -700 0 1 {name=l3 lab=vdda}
T {33.3 nA unit, m = 2^k for bit k
L=15 for a 2% unit sigma, saturated down to 1.2 V} -190 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -380 0 0 {name=Msp0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -380 0 1 {name=l4 lab=vssa}
T {0.5/0.5 switches,
fully on at 0.4 V} -295 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -380 0 1 {name=Msn0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -380 0 0 {name=l5 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 1 {name=Mip0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -440 0 0 {name=l6 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 60 -320 0 1 {name=Min0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -320 0 0 {name=l7 lab=vssa}
T {minimum inverter, pfet L=0.35
because L=0.15 leaks 57 nA at ff_hot} 55 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 -380 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 140 -380 0 1 {name=l10 lab=t0}
C {lab_pin.sym} 40 -290 1 0 {name=l11 lab=vssa}
C {lab_wire.sym} 30 -380 0 0 {name=l12 lab=tb0}
C {lab_wire.sym} -200 -480 0 1 {name=l13 lab=src0}
C {sky130_fd_pr/pfet_01v8.sym} 420 -700 0 0 {name=Mu1_0 L=15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -700 0 1 {name=l14 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=Msp1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l15 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 580 -380 0 1 {name=Msn1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -380 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 1 {name=Mip1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -440 0 0 {name=l17 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 1 {name=Min1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -320 0 0 {name=l18 lab=vssa}
C {lab_pin.sym} 280 -380 0 0 {name=l20 lab=t1}
C {lab_pin.sym} 780 -380 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 680 -290 1 0 {name=l22 lab=vssa}
C {lab_wire.sym} 670 -380 0 0 {name=l23 lab=tb1}
C {lab_wire.sym} 440 -480 0 1 {name=l24 lab=src1}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -700 0 0 {name=Mu2_0 L=15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 1 {name=l25 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 940 -380 0 0 {name=Msp2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -380 0 1 {name=l26 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -380 0 1 {name=Msn2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -440 0 1 {name=Mip2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -440 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -320 0 1 {name=Min2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 920 -380 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 1420 -380 0 1 {name=l32 lab=t2}
C {lab_pin.sym} 1320 -290 1 0 {name=l33 lab=vssa}
C {lab_wire.sym} 1310 -380 0 0 {name=l34 lab=tb2}
C {lab_wire.sym} 1080 -480 0 1 {name=l35 lab=src2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=Mu3_0 L=15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -700 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -380 0 0 {name=Msp3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -380 0 1 {name=l37 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -380 0 1 {name=Msn3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -380 0 0 {name=l38 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -440 0 1 {name=Mip3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -440 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -320 0 1 {name=Min3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -320 0 0 {name=l40 lab=vssa}
C {lab_pin.sym} 1560 -380 0 0 {name=l42 lab=t3}
C {lab_pin.sym} 2060 -380 0 1 {name=l43 lab=t3}
C {lab_pin.sym} 1960 -290 1 0 {name=l44 lab=vssa}
C {lab_wire.sym} 1950 -380 0 0 {name=l45 lab=tb3}
C {lab_wire.sym} 1720 -480 0 1 {name=l46 lab=src3}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -700 0 0 {name=Mu4_0 L=15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -700 0 1 {name=l47 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -380 0 0 {name=Msp4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -380 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -380 0 1 {name=Msn4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -380 0 0 {name=l49 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -440 0 1 {name=Mip4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -440 0 0 {name=l50 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -320 0 1 {name=Min4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -320 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 2200 -380 0 0 {name=l53 lab=t4}
C {lab_pin.sym} 2700 -380 0 1 {name=l54 lab=t4}
C {lab_pin.sym} 2600 -290 1 0 {name=l55 lab=vssa}
C {lab_wire.sym} 2590 -380 0 0 {name=l56 lab=tb4}
C {lab_wire.sym} 2360 -480 0 1 {name=l57 lab=src4}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -700 0 0 {name=Mu5_0 L=15 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 -700 0 1 {name=l58 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -380 0 0 {name=Msp5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -380 0 1 {name=l59 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -380 0 1 {name=Msn5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -380 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -440 0 1 {name=Mip5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 -440 0 0 {name=l61 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -320 0 1 {name=Min5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 -320 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 2840 -380 0 0 {name=l64 lab=t5}
C {lab_pin.sym} 3340 -380 0 1 {name=l65 lab=t5}
C {lab_pin.sym} 3240 -290 1 0 {name=l66 lab=vssa}
C {lab_wire.sym} 3230 -380 0 0 {name=l67 lab=tb5}
C {lab_wire.sym} 3000 -480 0 1 {name=l68 lab=src5}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -700 0 0 {name=Mh0 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -700 0 1 {name=l69 lab=vdda}
T {two units in series
give half a unit} 3970 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -600 0 0 {name=Mh1 L=15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -600 0 1 {name=l70 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -380 0 0 {name=Mhp L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 -380 0 1 {name=l71 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -380 0 1 {name=Mhn L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -380 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -440 0 0 {name=Mhip L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -440 0 1 {name=l73 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -320 0 0 {name=Mhin L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -320 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 3580 -290 1 0 {name=l75 lab=vssa}
C {lab_pin.sym} 3480 -380 0 0 {name=l76 lab=half}
C {lab_pin.sym} 4020 -380 0 1 {name=l77 lab=half}
C {lab_wire.sym} 3690 -380 0 0 {name=l78 lab=halfb}
C {lab_wire.sym} 3860 -650 0 1 {name=l79 lab=hmid}
C {lab_wire.sym} 3860 -480 0 1 {name=l80 lab=srch}
C {sky130_fd_pr/pfet_01v8.sym} -820 -700 0 0 {name=Mcr L=15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -700 0 1 {name=l81 lab=vdda}
T {4 units feed the sink diode} -790 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 -40 0 0 {name=Mcd L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -40 0 1 {name=l82 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -980 -40 0 1 {name=Mcp L=8 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -40 0 0 {name=l83 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -620 -40 0 0 {name=Mcn L=8 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -40 0 1 {name=l84 lab=vssa}
T {weak inversion diode, each sink 8 times its width
(32 units a side), 0.1 V saturation} -1100 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -400 0 0 {name=Mcoff L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -400 0 1 {name=l85 lab=vssa}
C {lab_pin.sym} -1000 -370 1 0 {name=l86 lab=vssa}
T {holds the sinks off} -960 -365 0 0 0.2 0.2 {}
C {lab_wire.sym} -800 -300 0 1 {name=l87 lab=cmg}
N -1800 -800 -1500 -800 {lab=vdda}
N -1500 -800 -1280 -800 {lab=vdda}
N -1280 -800 -800 -800 {lab=vdda}
N -800 -800 -200 -800 {lab=vdda}
N -200 -800 40 -800 {lab=vdda}
N 40 -800 440 -800 {lab=vdda}
N 440 -800 680 -800 {lab=vdda}
N 680 -800 1080 -800 {lab=vdda}
N 1080 -800 1320 -800 {lab=vdda}
N 1320 -800 1720 -800 {lab=vdda}
N 1720 -800 1960 -800 {lab=vdda}
N 1960 -800 2360 -800 {lab=vdda}
N 2360 -800 2600 -800 {lab=vdda}
N 2600 -800 3000 -800 {lab=vdda}
N 3000 -800 3240 -800 {lab=vdda}
N 3240 -800 3580 -800 {lab=vdda}
N 3580 -800 3860 -800 {lab=vdda}
N -1500 -800 -1500 -730 {lab=vdda}
N -1280 -800 -1280 -730 {lab=vdda}
N -800 -800 -800 -730 {lab=vdda}
N -200 -800 -200 -730 {lab=vdda}
N 40 -800 40 -470 {lab=vdda}
N 440 -800 440 -730 {lab=vdda}
N 680 -800 680 -470 {lab=vdda}
N 1080 -800 1080 -730 {lab=vdda}
N 1320 -800 1320 -470 {lab=vdda}
N 1720 -800 1720 -730 {lab=vdda}
N 1960 -800 1960 -470 {lab=vdda}
N 2360 -800 2360 -730 {lab=vdda}
N 2600 -800 2600 -470 {lab=vdda}
N 3000 -800 3000 -730 {lab=vdda}
N 3240 -800 3240 -470 {lab=vdda}
N 3580 -800 3580 -470 {lab=vdda}
N 3860 -800 3860 -730 {lab=vdda}
N -1220 -760 -840 -760 {lab=ib}
N -840 -760 -240 -760 {lab=ib}
N -240 -760 400 -760 {lab=ib}
N 400 -760 1040 -760 {lab=ib}
N 1040 -760 1680 -760 {lab=ib}
N 1680 -760 2320 -760 {lab=ib}
N 2320 -760 2960 -760 {lab=ib}
N 2960 -760 3820 -760 {lab=ib}
N -840 -700 -840 -760 {lab=ib}
N -240 -700 -240 -760 {lab=ib}
N 400 -700 400 -760 {lab=ib}
N 1040 -700 1040 -760 {lab=ib}
N 1680 -700 1680 -760 {lab=ib}
N 2320 -700 2320 -760 {lab=ib}
N 2960 -700 2960 -760 {lab=ib}
N 3820 -700 3820 -760 {lab=ib}
N -1800 -700 -1540 -700 {lab=en}
N -1800 -620 -1500 -620 {lab=ib}
N -1500 -620 -1280 -620 {lab=ib}
N -1280 -620 -1220 -620 {lab=ib}
N -1220 -620 -1220 -700 {lab=ib}
N -1220 -700 -1220 -760 {lab=ib}
N -1240 -700 -1220 -700 {lab=ib}
N -1500 -670 -1500 -620 {lab=ib}
N -1280 -670 -1280 -620 {lab=ib}
N -200 -670 -200 -440 {lab=src0}
N -320 -440 -200 -440 {lab=src0}
N -200 -440 -80 -440 {lab=src0}
N -320 -440 -320 -410 {lab=src0}
N -80 -440 -80 -410 {lab=src0}
N -320 -350 -320 -200 {lab=iout_p}
N -80 -350 -80 -160 {lab=iout_n}
N -40 -380 40 -380 {lab=tb0}
N 40 -410 40 -380 {lab=tb0}
N 40 -380 40 -350 {lab=tb0}
N 80 -440 100 -440 {lab=t0}
N 100 -440 100 -380 {lab=t0}
N 100 -380 100 -320 {lab=t0}
N 100 -320 80 -320 {lab=t0}
N 100 -380 140 -380 {lab=t0}
N 440 -670 440 -440 {lab=src1}
N 320 -440 440 -440 {lab=src1}
N 440 -440 560 -440 {lab=src1}
N 320 -440 320 -410 {lab=src1}
N 560 -440 560 -410 {lab=src1}
N 320 -350 320 -200 {lab=iout_p}
N 560 -350 560 -160 {lab=iout_n}
N 600 -380 680 -380 {lab=tb1}
N 680 -410 680 -380 {lab=tb1}
N 680 -380 680 -350 {lab=tb1}
N 720 -440 740 -440 {lab=t1}
N 740 -440 740 -380 {lab=t1}
N 740 -380 740 -320 {lab=t1}
N 740 -320 720 -320 {lab=t1}
N 740 -380 780 -380 {lab=t1}
N 1080 -670 1080 -440 {lab=src2}
N 960 -440 1080 -440 {lab=src2}
N 1080 -440 1200 -440 {lab=src2}
N 960 -440 960 -410 {lab=src2}
N 1200 -440 1200 -410 {lab=src2}
N 960 -350 960 -200 {lab=iout_p}
N 1200 -350 1200 -160 {lab=iout_n}
N 1240 -380 1320 -380 {lab=tb2}
N 1320 -410 1320 -380 {lab=tb2}
N 1320 -380 1320 -350 {lab=tb2}
N 1360 -440 1380 -440 {lab=t2}
N 1380 -440 1380 -380 {lab=t2}
N 1380 -380 1380 -320 {lab=t2}
N 1380 -320 1360 -320 {lab=t2}
N 1380 -380 1420 -380 {lab=t2}
N 1720 -670 1720 -440 {lab=src3}
N 1600 -440 1720 -440 {lab=src3}
N 1720 -440 1840 -440 {lab=src3}
N 1600 -440 1600 -410 {lab=src3}
N 1840 -440 1840 -410 {lab=src3}
N 1600 -350 1600 -200 {lab=iout_p}
N 1840 -350 1840 -160 {lab=iout_n}
N 1880 -380 1960 -380 {lab=tb3}
N 1960 -410 1960 -380 {lab=tb3}
N 1960 -380 1960 -350 {lab=tb3}
N 2000 -440 2020 -440 {lab=t3}
N 2020 -440 2020 -380 {lab=t3}
N 2020 -380 2020 -320 {lab=t3}
N 2020 -320 2000 -320 {lab=t3}
N 2020 -380 2060 -380 {lab=t3}
N 2360 -670 2360 -440 {lab=src4}
N 2240 -440 2360 -440 {lab=src4}
N 2360 -440 2480 -440 {lab=src4}
N 2240 -440 2240 -410 {lab=src4}
N 2480 -440 2480 -410 {lab=src4}
N 2240 -350 2240 -200 {lab=iout_p}
N 2480 -350 2480 -160 {lab=iout_n}
N 2520 -380 2600 -380 {lab=tb4}
N 2600 -410 2600 -380 {lab=tb4}
N 2600 -380 2600 -350 {lab=tb4}
N 2640 -440 2660 -440 {lab=t4}
N 2660 -440 2660 -380 {lab=t4}
N 2660 -380 2660 -320 {lab=t4}
N 2660 -320 2640 -320 {lab=t4}
N 2660 -380 2700 -380 {lab=t4}
N 3000 -670 3000 -440 {lab=src5}
N 2880 -440 3000 -440 {lab=src5}
N 3000 -440 3120 -440 {lab=src5}
N 2880 -440 2880 -410 {lab=src5}
N 3120 -440 3120 -410 {lab=src5}
N 2880 -350 2880 -200 {lab=iout_p}
N 3120 -350 3120 -160 {lab=iout_n}
N 3160 -380 3240 -380 {lab=tb5}
N 3240 -410 3240 -380 {lab=tb5}
N 3240 -380 3240 -350 {lab=tb5}
N 3280 -440 3300 -440 {lab=t5}
N 3300 -440 3300 -380 {lab=t5}
N 3300 -380 3300 -320 {lab=t5}
N 3300 -320 3280 -320 {lab=t5}
N 3300 -380 3340 -380 {lab=t5}
N 3860 -670 3860 -630 {lab=hmid}
N 3820 -600 3820 -700 {lab=ib}
N 3860 -570 3860 -440 {lab=srch}
N 3740 -440 3860 -440 {lab=srch}
N 3860 -440 3980 -440 {lab=srch}
N 3740 -440 3740 -410 {lab=srch}
N 3980 -440 3980 -410 {lab=srch}
N 3740 -350 3740 -200 {lab=iout_p}
N 3980 -350 3980 -160 {lab=iout_n}
N 3580 -410 3580 -380 {lab=halfb}
N 3580 -380 3580 -350 {lab=halfb}
N 3580 -380 3700 -380 {lab=halfb}
N 3540 -440 3520 -440 {lab=half}
N 3520 -440 3520 -380 {lab=half}
N 3520 -380 3520 -320 {lab=half}
N 3520 -320 3540 -320 {lab=half}
N 3520 -380 3480 -380 {lab=half}
N -1000 -200 -320 -200 {lab=iout_p}
N -320 -200 320 -200 {lab=iout_p}
N 320 -200 960 -200 {lab=iout_p}
N 960 -200 1600 -200 {lab=iout_p}
N 1600 -200 2240 -200 {lab=iout_p}
N 2240 -200 2880 -200 {lab=iout_p}
N 2880 -200 3740 -200 {lab=iout_p}
N 3740 -200 4360 -200 {lab=iout_p}
N -600 -160 -80 -160 {lab=iout_n}
N -80 -160 560 -160 {lab=iout_n}
N 560 -160 1200 -160 {lab=iout_n}
N 1200 -160 1840 -160 {lab=iout_n}
N 1840 -160 2480 -160 {lab=iout_n}
N 2480 -160 3120 -160 {lab=iout_n}
N 3120 -160 3980 -160 {lab=iout_n}
N 3980 -160 4160 -160 {lab=iout_n}
N -800 -670 -800 -460 {lab=cmg}
N -800 -460 -800 -120 {lab=cmg}
N -800 -120 -800 -100 {lab=cmg}
N -800 -100 -800 -70 {lab=cmg}
N -1000 -430 -1000 -460 {lab=cmg}
N -1000 -460 -800 -460 {lab=cmg}
N -1800 -400 -1040 -400 {lab=enb}
N -960 -40 -860 -40 {lab=cmg}
N -860 -40 -840 -40 {lab=cmg}
N -860 -40 -860 -100 {lab=cmg}
N -860 -100 -800 -100 {lab=cmg}
N -640 -40 -660 -40 {lab=cmg}
N -660 -40 -660 -120 {lab=cmg}
N -660 -120 -800 -120 {lab=cmg}
N -1000 -70 -1000 -200 {lab=iout_p}
N -600 -70 -600 -160 {lab=iout_n}
N -1800 60 -1000 60 {lab=vssa}
N -1000 60 -800 60 {lab=vssa}
N -800 60 -600 60 {lab=vssa}
N -1000 -10 -1000 60 {lab=vssa}
N -800 -10 -800 60 {lab=vssa}
N -600 -10 -600 60 {lab=vssa}
