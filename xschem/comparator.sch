v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -470 0 0 {name=p1 lab=inp}
C {ipin.sym} -1300 -430 0 0 {name=p2 lab=inn}
C {ipin.sym} -1300 -390 0 0 {name=p3 lab=clk}
C {ipin.sym} -1300 -700 0 0 {name=p4 lab=pre_en}
C {opin.sym} 2960 -640 0 0 {name=p5 lab=out}
C {iopin.sym} -1300 -540 0 1 {name=p6 lab=ib}
C {iopin.sym} -1300 -900 0 1 {name=p7 lab=vdda}
C {iopin.sym} -1300 -200 0 1 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -800 0 1 {name=Mref L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -800 0 0 {name=l1 lab=vdda}
T {10 uA at three times
the tail density} -860 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -700 0 0 {name=Mdis L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -700 0 1 {name=l2 lab=vdda}
T {opens ib while the
preamp is off} -690 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 -800 0 0 {name=Moff L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -800 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -560 -800 0 0 {name=l4 lab=pre_en}
T {holds the tails off} -500 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -780 0 0 {name=Mpi L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -780 0 1 {name=l5 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -640 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -640 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} -1000 -610 1 0 {name=l7 lab=vssa}
T {minimum inverter} -1200 -630 0 0 0.2 0.2 {}
N -700 -830 -700 -900 {lab=vdda}
N -520 -830 -520 -900 {lab=vdda}
N -1000 -810 -1000 -900 {lab=vdda}
N -700 -770 -700 -750 {lab=pg}
N -700 -750 -700 -730 {lab=pg}
N -660 -800 -640 -800 {lab=pg}
N -640 -800 -640 -760 {lab=pg}
N -640 -760 -640 -750 {lab=pg}
N -640 -750 -700 -750 {lab=pg}
N -520 -770 -520 -760 {lab=pg}
N -700 -670 -700 -540 {lab=ib}
N -700 -540 -1300 -540 {lab=ib}
N -1040 -780 -1060 -780 {lab=pre_en}
N -1060 -780 -1060 -700 {lab=pre_en}
N -1060 -700 -1060 -640 {lab=pre_en}
N -1060 -640 -1040 -640 {lab=pre_en}
N -1300 -700 -1060 -700 {lab=pre_en}
N -1000 -750 -1000 -700 {lab=pre_enb}
N -1000 -700 -1000 -670 {lab=pre_enb}
N -1000 -700 -740 -700 {lab=pre_enb}
C {sky130_fd_pr/res_high_po.sym} -200 -850 0 0 {name=Rt1 W=1.41 L=6.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -850 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -760 0 0 {name=Mt1 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 -760 0 1 {name=l9 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -220 -660 0 0 {name=Mts1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -660 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -240 -660 0 0 {name=l11 lab=pre_enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -470 0 0 {name=M1a L=3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -470 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -470 0 1 {name=M1b L=3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -470 0 0 {name=l13 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} -320 -300 0 0 {name=Rl1a W=1.41 L=169.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 -300 0 0 {name=l14 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -80 -300 0 1 {name=Rl1b W=1.41 L=169.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 -300 0 1 {name=l15 lab=vssa}
N -200 -880 -200 -900 {lab=vdda}
N -200 -820 -200 -790 {lab=st1}
C {lab_wire.sym} -200 -805 0 1 {name=l16 lab=st1}
N -200 -730 -200 -690 {lab=td1}
C {lab_wire.sym} -200 -710 0 1 {name=l17 lab=td1}
N -200 -630 -200 -560 {lab=tail1}
N -320 -560 -200 -560 {lab=tail1}
N -200 -560 -80 -560 {lab=tail1}
N -320 -560 -320 -500 {lab=tail1}
N -80 -560 -80 -500 {lab=tail1}
C {lab_wire.sym} -200 -590 0 1 {name=l18 lab=tail1}
N -320 -270 -320 -200 {lab=vssa}
N -80 -270 -80 -200 {lab=vssa}
N -640 -760 -520 -760 {lab=pg}
N -520 -760 -240 -760 {lab=pg}
C {lab_pin.sym} -40 -470 0 1 {name=l19 lab=inn}
N -1300 -470 -360 -470 {lab=inp}
T {degenerated tails, so the
gain is a resistor ratio} -60 -870 0 0 0.2 0.2 {}
T {about 22 uA} -60 -770 0 0 0.2 0.2 {}
T {stops the lvt
tail leakage} -60 -680 0 0 0.2 0.2 {}
T {300 um2, 0.63 mV
sigma each} -490 -440 0 0 0.2 0.2 {}
T {0.43 V drop, load halved so the
preamp settles before the strobe} -300 -250 0 0 0.2 0.2 {}
N -320 -440 -320 -420 {lab=xa}
N -320 -420 -320 -330 {lab=xa}
N -80 -440 -80 -360 {lab=xb}
N -80 -360 -80 -330 {lab=xb}
C {sky130_fd_pr/res_high_po.sym} 440 -850 0 0 {name=Rt2 W=1.41 L=24.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -850 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -760 0 0 {name=Mt2 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -760 0 1 {name=l21 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 420 -660 0 0 {name=Mts2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -660 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 400 -660 0 0 {name=l23 lab=pre_enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -470 0 0 {name=M2a L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -470 0 1 {name=M2b L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -470 0 0 {name=l25 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 320 -300 0 0 {name=Rl2a W=1.41 L=338.96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -300 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 560 -300 0 1 {name=Rl2b W=1.41 L=338.96 model=res_high_po spiceprefix=X mult=1}
T {every resistor W=1.41, a width
the kit draws, L for the same value} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -300 0 1 {name=l27 lab=vssa}
N 440 -880 440 -900 {lab=vdda}
N 440 -820 440 -790 {lab=st2}
C {lab_wire.sym} 440 -805 0 1 {name=l28 lab=st2}
N 440 -730 440 -690 {lab=td2}
C {lab_wire.sym} 440 -710 0 1 {name=l29 lab=td2}
N 440 -630 440 -560 {lab=tail2}
N 320 -560 440 -560 {lab=tail2}
N 440 -560 560 -560 {lab=tail2}
N 320 -560 320 -500 {lab=tail2}
N 560 -560 560 -500 {lab=tail2}
C {lab_wire.sym} 440 -590 0 1 {name=l30 lab=tail2}
N 320 -270 320 -200 {lab=vssa}
N 560 -270 560 -200 {lab=vssa}
C {lab_pin.sym} 400 -760 0 0 {name=l31 lab=pg}
T {120 um2, divided by
the first gain of 7} 330 -520 0 0 0.2 0.2 {}
N -320 -420 260 -420 {lab=xa}
N 260 -420 260 -470 {lab=xa}
N 260 -470 280 -470 {lab=xa}
N -80 -360 120 -360 {lab=xb}
N 120 -360 120 -410 {lab=xb}
N 120 -410 640 -410 {lab=xb}
N 640 -410 640 -470 {lab=xb}
N 640 -470 600 -470 {lab=xb}
N 320 -440 320 -380 {lab=ya}
N 320 -380 320 -330 {lab=ya}
N 560 -440 560 -350 {lab=yb}
N 560 -350 560 -330 {lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -790 0 1 {name=Msat L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -790 0 0 {name=l32 lab=vdda}
T {tail, L=0.35
for leakage} 1310 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -700 0 0 {name=Msa L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -700 0 1 {name=l33 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -700 0 1 {name=Msb L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -700 0 0 {name=l34 lab=vdda}
T {2 um2, divided by the
preamp gain of 45} 900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -580 0 1 {name=Mxa L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -580 0 0 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=Mxb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -580 0 1 {name=l36 lab=vdda}
T {cross pair L=0.35 for
leakage at ff_hot} 1130 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -460 0 1 {name=Mna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -460 0 0 {name=l37 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -460 0 0 {name=Mnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -460 0 1 {name=l38 lab=vssa}
N 1260 -820 1260 -900 {lab=vdda}
N 1100 -760 1260 -760 {lab=sat}
N 1260 -760 1420 -760 {lab=sat}
N 1100 -760 1100 -730 {lab=sat}
N 1420 -760 1420 -730 {lab=sat}
N 1100 -670 1100 -640 {lab=pa}
N 1100 -640 1100 -610 {lab=pa}
N 1420 -670 1420 -640 {lab=pb}
N 1420 -640 1420 -610 {lab=pb}
N 1100 -550 1100 -530 {lab=ln}
N 1100 -530 1100 -520 {lab=ln}
N 1100 -520 1100 -490 {lab=ln}
N 1420 -550 1420 -520 {lab=lp}
N 1420 -520 1420 -510 {lab=lp}
N 1420 -510 1420 -490 {lab=lp}
N 1140 -580 1160 -580 {lab=lp}
N 1160 -580 1160 -510 {lab=lp}
N 1160 -510 1160 -460 {lab=lp}
N 1160 -460 1140 -460 {lab=lp}
N 1380 -580 1360 -580 {lab=ln}
N 1360 -580 1360 -530 {lab=ln}
N 1360 -530 1360 -460 {lab=ln}
N 1360 -460 1380 -460 {lab=ln}
N 1100 -530 1360 -530 {lab=ln}
N 1420 -510 1160 -510 {lab=lp}
N 1100 -430 1100 -200 {lab=vssa}
N 1420 -430 1420 -200 {lab=vssa}
N 320 -380 720 -380 {lab=ya}
N 720 -380 720 -700 {lab=ya}
N 720 -700 1060 -700 {lab=ya}
N 560 -350 760 -350 {lab=yb}
N 760 -350 760 -870 {lab=yb}
N 760 -870 1500 -870 {lab=yb}
N 1500 -870 1500 -700 {lab=yb}
N 1500 -700 1460 -700 {lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 880 -610 0 0 {name=Mr0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -610 0 1 {name=l39 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 -490 0 0 {name=Mr2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -490 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -610 0 1 {name=Mr1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 0 {name=l41 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -490 0 1 {name=Mr3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 860 -610 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 900 -580 1 0 {name=l44 lab=vssa}
C {lab_pin.sym} 860 -490 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 900 -460 1 0 {name=l46 lab=vssa}
C {lab_pin.sym} 1660 -610 0 1 {name=l47 lab=clkb}
C {lab_pin.sym} 1620 -580 1 0 {name=l48 lab=vssa}
C {lab_pin.sym} 1660 -490 0 1 {name=l49 lab=clkb}
C {lab_pin.sym} 1620 -460 1 0 {name=l50 lab=vssa}
T {reset low while
clk is low} 780 -400 0 0 0.2 0.2 {}
N 1100 -640 900 -640 {lab=pa}
N 1420 -640 1620 -640 {lab=pb}
N 1100 -520 900 -520 {lab=ln}
N 1420 -520 1620 -520 {lab=lp}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -850 0 1 {name=Mclp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -850 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -730 0 1 {name=Mcln L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -730 0 0 {name=l52 lab=vssa}
C {lab_pin.sym} 1760 -700 1 0 {name=l53 lab=vssa}
T {clock inverter} 1700 -650 0 0 0.2 0.2 {}
N 1760 -880 1760 -900 {lab=vdda}
N 1800 -850 1820 -850 {lab=clk}
N 1820 -850 1820 -790 {lab=clk}
N 1820 -790 1820 -730 {lab=clk}
N 1820 -730 1800 -730 {lab=clk}
N 1820 -790 1860 -790 {lab=clk}
C {lab_pin.sym} 1860 -790 0 1 {name=l54 lab=clk}
N 1760 -820 1760 -790 {lab=clkb}
N 1760 -790 1760 -760 {lab=clkb}
N 1760 -790 1300 -790 {lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -800 0 0 {name=Mo0a L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -800 0 1 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -700 0 0 {name=Mo0b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -700 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -560 0 0 {name=Mo0c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -560 0 1 {name=l57 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -560 0 0 {name=Mo0d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -560 0 1 {name=l58 lab=vssa}
N 2000 -830 2000 -900 {lab=vdda}
N 2000 -530 2000 -200 {lab=vssa}
N 2220 -530 2220 -200 {lab=vssa}
N 2000 -770 2000 -730 {lab=sq}
C {lab_wire.sym} 2000 -750 0 1 {name=l59 lab=sq}
N 2000 -670 2000 -620 {lab=q}
N 2000 -620 2000 -590 {lab=q}
N 2000 -620 2220 -620 {lab=q}
N 2220 -620 2220 -590 {lab=q}
N 1960 -800 1900 -800 {lab=ln}
N 1900 -800 1900 -680 {lab=ln}
N 1900 -680 1900 -560 {lab=ln}
N 1900 -560 1960 -560 {lab=ln}
N 1900 -680 1860 -680 {lab=ln}
C {lab_pin.sym} 1860 -680 0 0 {name=l60 lab=ln}
C {lab_pin.sym} 1960 -700 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2180 -560 0 0 {name=l62 lab=qb}
T {nor latch, lp sets q} 1960 -500 0 0 0.2 0.2 {}
C {lab_wire.sym} 2120 -620 0 0 {name=l63 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -800 0 0 {name=Mo1a L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -800 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -700 0 0 {name=Mo1b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -700 0 1 {name=l65 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -560 0 0 {name=Mo1c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -560 0 1 {name=l66 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -560 0 0 {name=Mo1d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -560 0 1 {name=l67 lab=vssa}
N 2400 -830 2400 -900 {lab=vdda}
N 2400 -530 2400 -200 {lab=vssa}
N 2620 -530 2620 -200 {lab=vssa}
N 2400 -770 2400 -730 {lab=sqb}
C {lab_wire.sym} 2400 -750 0 1 {name=l68 lab=sqb}
N 2400 -670 2400 -620 {lab=qb}
N 2400 -620 2400 -590 {lab=qb}
N 2400 -620 2620 -620 {lab=qb}
N 2620 -620 2620 -590 {lab=qb}
N 2360 -800 2300 -800 {lab=lp}
N 2300 -800 2300 -680 {lab=lp}
N 2300 -680 2300 -560 {lab=lp}
N 2300 -560 2360 -560 {lab=lp}
N 2300 -680 2260 -680 {lab=lp}
C {lab_pin.sym} 2260 -680 0 0 {name=l69 lab=lp}
C {lab_pin.sym} 2360 -700 0 0 {name=l70 lab=q}
C {lab_pin.sym} 2580 -560 0 0 {name=l71 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=Mbp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -700 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -580 0 0 {name=Mbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -580 0 1 {name=l73 lab=vssa}
T {out buffer} 2830 -540 0 0 0.2 0.2 {}
N 2820 -730 2820 -900 {lab=vdda}
N 2820 -550 2820 -200 {lab=vssa}
N 2620 -620 2700 -620 {lab=qb}
N 2700 -620 2700 -640 {lab=qb}
N 2700 -640 2760 -640 {lab=qb}
N 2780 -700 2760 -700 {lab=qb}
N 2760 -700 2760 -640 {lab=qb}
N 2760 -640 2760 -580 {lab=qb}
N 2760 -580 2780 -580 {lab=qb}
N 2820 -670 2820 -640 {lab=out}
N 2820 -640 2820 -610 {lab=out}
N 2820 -640 2960 -640 {lab=out}
C {lab_wire.sym} -580 -760 0 0 {name=l90 lab=pg}
C {lab_wire.sym} -880 -700 0 0 {name=l91 lab=pre_enb}
C {lab_wire.sym} -100 -420 0 0 {name=l92 lab=xa}
C {lab_wire.sym} 40 -360 0 0 {name=l93 lab=xb}
C {lab_wire.sym} 480 -380 0 0 {name=l94 lab=ya}
C {lab_wire.sym} 680 -350 0 0 {name=l95 lab=yb}
C {lab_wire.sym} 1200 -760 0 0 {name=l96 lab=sat}
C {lab_wire.sym} 1000 -640 0 0 {name=l97 lab=pa}
C {lab_wire.sym} 1520 -640 0 0 {name=l98 lab=pb}
C {lab_wire.sym} 1000 -520 0 0 {name=l99 lab=ln}
C {lab_wire.sym} 1520 -520 0 0 {name=l100 lab=lp}
C {lab_wire.sym} 1700 -790 0 0 {name=l101 lab=clkb}
C {lab_wire.sym} 2540 -620 0 0 {name=l102 lab=qb}
N -1300 -900 -1000 -900 {lab=vdda}
N -1000 -900 -700 -900 {lab=vdda}
N -700 -900 -520 -900 {lab=vdda}
N -520 -900 -200 -900 {lab=vdda}
N -200 -900 440 -900 {lab=vdda}
N 440 -900 1260 -900 {lab=vdda}
N 1260 -900 1760 -900 {lab=vdda}
N 1760 -900 2000 -900 {lab=vdda}
N 2000 -900 2400 -900 {lab=vdda}
N 2400 -900 2820 -900 {lab=vdda}
N -1300 -200 -320 -200 {lab=vssa}
N -320 -200 -80 -200 {lab=vssa}
N -80 -200 320 -200 {lab=vssa}
N 320 -200 560 -200 {lab=vssa}
N 560 -200 1100 -200 {lab=vssa}
N 1100 -200 1420 -200 {lab=vssa}
N 1420 -200 2000 -200 {lab=vssa}
N 2000 -200 2220 -200 {lab=vssa}
N 2220 -200 2400 -200 {lab=vssa}
N 2400 -200 2620 -200 {lab=vssa}
N 2620 -200 2820 -200 {lab=vssa}
