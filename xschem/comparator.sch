v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -960 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -920 0 0 {name=p3 lab=clk}
C {ipin.sym} -800 -880 0 0 {name=p4 lab=pre_en}
C {opin.sym} -800 -840 0 0 {name=p5 lab=out}
C {iopin.sym} -800 -800 0 0 {name=p6 lab=ib}
C {iopin.sym} -800 -760 0 0 {name=p7 lab=vdda}
C {iopin.sym} -800 -720 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=Mref L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
T {10 uA at three times the tail density} 40 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=Mdis L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=pre_enb}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdda}
T {opens ib while the preamp is off} 240 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Moff L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=pre_en}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdda}
T {holds the tails off} 440 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mpi L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=pre_en}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=pre_enb}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l17 lab=pre_enb}
C {lab_pin.sym} 580 -450 0 0 {name=l18 lab=pre_en}
C {lab_pin.sym} 620 -420 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 620 -450 0 1 {name=l20 lab=vssa}
T {minimum inverter} 640 -416 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -700 0 0 {name=Rt1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -730 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 900 -670 0 1 {name=l22 lab=st1}
C {lab_pin.sym} 880 -700 0 0 {name=l23 lab=vssa}
T {degeneration sets gm to track 1/R, gain is a ratio} 920 -666 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -570 0 0 {name=Mt1 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -600 0 1 {name=l24 lab=st1}
C {lab_pin.sym} 860 -570 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 900 -540 0 1 {name=l26 lab=td1}
C {lab_pin.sym} 900 -570 0 1 {name=l27 lab=vdda}
T {about 22 uA} 920 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=Mts1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l28 lab=td1}
C {lab_pin.sym} 860 -400 0 0 {name=l29 lab=pre_enb}
C {lab_pin.sym} 900 -370 0 1 {name=l30 lab=tail1}
C {lab_pin.sym} 900 -400 0 1 {name=l31 lab=vdda}
T {stops the lvt tail leakage} 920 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=Rt2 W=1 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -730 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 1200 -670 0 1 {name=l33 lab=st2}
C {lab_pin.sym} 1180 -700 0 0 {name=l34 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -570 0 0 {name=Mt2 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -600 0 1 {name=l35 lab=st2}
C {lab_pin.sym} 1160 -570 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 1200 -540 0 1 {name=l37 lab=td2}
C {lab_pin.sym} 1200 -570 0 1 {name=l38 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -400 0 0 {name=Mts2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l39 lab=td2}
C {lab_pin.sym} 1160 -400 0 0 {name=l40 lab=pre_enb}
C {lab_pin.sym} 1200 -370 0 1 {name=l41 lab=tail2}
C {lab_pin.sym} 1200 -400 0 1 {name=l42 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1a L=3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l43 lab=tail1}
C {lab_pin.sym} -20 0 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l45 lab=xa}
C {lab_pin.sym} 20 0 0 1 {name=l46 lab=vdda}
T {300 um2, 0.63 mV sigma each} 40 34 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1b L=3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l47 lab=tail1}
C {lab_pin.sym} 280 0 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 320 0 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rl1a W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l51 lab=xa}
C {lab_pin.sym} 0 230 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l53 lab=vssa}
T {0.43 V drop, load halved so the preamp settles before the strobe} 20 234 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=Rl1b W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l54 lab=xb}
C {lab_pin.sym} 300 230 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 280 200 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2a L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l57 lab=tail2}
C {lab_pin.sym} 680 0 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 720 30 0 1 {name=l59 lab=ya}
C {lab_pin.sym} 720 0 0 1 {name=l60 lab=vdda}
T {120 um2, divided by the first gain of 7} 740 34 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M2b L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=tail2}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=yb}
C {lab_pin.sym} 1020 0 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=Rl2a W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 1 {name=l65 lab=ya}
C {lab_pin.sym} 700 230 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 680 200 0 0 {name=l67 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Rl2b W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l68 lab=yb}
C {lab_pin.sym} 1000 230 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 980 200 0 0 {name=l70 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=Mclp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} -420 600 0 0 {name=l72 lab=clk}
C {lab_pin.sym} -380 630 0 1 {name=l73 lab=clkb}
C {lab_pin.sym} -380 600 0 1 {name=l74 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 750 0 0 {name=Mcln L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l75 lab=clkb}
C {lab_pin.sym} -420 750 0 0 {name=l76 lab=clk}
C {lab_pin.sym} -380 780 0 1 {name=l77 lab=vssa}
C {lab_pin.sym} -380 750 0 1 {name=l78 lab=vssa}
T {clock inverter} -360 784 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Msat L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=clkb}
C {lab_pin.sym} 20 630 0 1 {name=l81 lab=sat}
C {lab_pin.sym} 20 600 0 1 {name=l82 lab=vdda}
T {tail, L=0.35 for leakage} 40 634 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=Msa L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=sat}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=ya}
C {lab_pin.sym} 20 830 0 1 {name=l85 lab=pa}
C {lab_pin.sym} 20 800 0 1 {name=l86 lab=vdda}
T {2 um2, divided by the preamp gain of 45} 40 834 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=Msb L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l87 lab=sat}
C {lab_pin.sym} 280 800 0 0 {name=l88 lab=yb}
C {lab_pin.sym} 320 830 0 1 {name=l89 lab=pb}
C {lab_pin.sym} 320 800 0 1 {name=l90 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mxa L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l91 lab=pa}
C {lab_pin.sym} -20 1000 0 0 {name=l92 lab=lp}
C {lab_pin.sym} 20 1030 0 1 {name=l93 lab=ln}
C {lab_pin.sym} 20 1000 0 1 {name=l94 lab=vdda}
T {L=0.35 for leakage at ff_hot} 40 1034 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mxb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l95 lab=pb}
C {lab_pin.sym} 280 1000 0 0 {name=l96 lab=ln}
C {lab_pin.sym} 320 1030 0 1 {name=l97 lab=lp}
C {lab_pin.sym} 320 1000 0 1 {name=l98 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=ln}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=lp}
C {lab_pin.sym} 20 1230 0 1 {name=l101 lab=vssa}
C {lab_pin.sym} 20 1200 0 1 {name=l102 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l103 lab=lp}
C {lab_pin.sym} 280 1200 0 0 {name=l104 lab=ln}
C {lab_pin.sym} 320 1230 0 1 {name=l105 lab=vssa}
C {lab_pin.sym} 320 1200 0 1 {name=l106 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mr0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l107 lab=pa}
C {lab_pin.sym} 580 1200 0 0 {name=l108 lab=clkb}
C {lab_pin.sym} 620 1230 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 620 1200 0 1 {name=l110 lab=vssa}
T {reset low while clk is low} 640 1234 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mr1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l111 lab=pb}
C {lab_pin.sym} 780 1200 0 0 {name=l112 lab=clkb}
C {lab_pin.sym} 820 1230 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mr2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l115 lab=ln}
C {lab_pin.sym} 980 1200 0 0 {name=l116 lab=clkb}
C {lab_pin.sym} 1020 1230 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 1020 1200 0 1 {name=l118 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mr3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l119 lab=lp}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=clkb}
C {lab_pin.sym} 1220 1230 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 1220 1200 0 1 {name=l122 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mo0a L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l124 lab=ln}
C {lab_pin.sym} 20 1630 0 1 {name=l125 lab=sq}
C {lab_pin.sym} 20 1600 0 1 {name=l126 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=Mo0b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l127 lab=sq}
C {lab_pin.sym} -20 1750 0 0 {name=l128 lab=qb}
C {lab_pin.sym} 20 1780 0 1 {name=l129 lab=q}
C {lab_pin.sym} 20 1750 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=Mo0c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l131 lab=q}
C {lab_pin.sym} -20 1900 0 0 {name=l132 lab=ln}
C {lab_pin.sym} 20 1930 0 1 {name=l133 lab=vssa}
C {lab_pin.sym} 20 1900 0 1 {name=l134 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 150 1900 0 0 {name=Mo0d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1870 0 1 {name=l135 lab=q}
C {lab_pin.sym} 130 1900 0 0 {name=l136 lab=qb}
C {lab_pin.sym} 170 1930 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} 170 1900 0 1 {name=l138 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=Mo1a L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 280 1600 0 0 {name=l140 lab=lp}
C {lab_pin.sym} 320 1630 0 1 {name=l141 lab=sqb}
C {lab_pin.sym} 320 1600 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 1750 0 0 {name=Mo1b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l143 lab=sqb}
C {lab_pin.sym} 280 1750 0 0 {name=l144 lab=q}
C {lab_pin.sym} 320 1780 0 1 {name=l145 lab=qb}
C {lab_pin.sym} 320 1750 0 1 {name=l146 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=Mo1c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 280 1900 0 0 {name=l148 lab=lp}
C {lab_pin.sym} 320 1930 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 320 1900 0 1 {name=l150 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 1900 0 0 {name=Mo1d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1870 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 430 1900 0 0 {name=l152 lab=q}
C {lab_pin.sym} 470 1930 0 1 {name=l153 lab=vssa}
C {lab_pin.sym} 470 1900 0 1 {name=l154 lab=vssa}
T {nor latch, lp sets q} 0 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=Mbp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 780 1600 0 0 {name=l156 lab=qb}
C {lab_pin.sym} 820 1630 0 1 {name=l157 lab=out}
C {lab_pin.sym} 820 1600 0 1 {name=l158 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=Mbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l159 lab=out}
C {lab_pin.sym} 780 1750 0 0 {name=l160 lab=qb}
C {lab_pin.sym} 820 1780 0 1 {name=l161 lab=vssa}
C {lab_pin.sym} 820 1750 0 1 {name=l162 lab=vssa}
T {out buffer} 840 1784 0 0 0.2 0.2 {}
C {capa.sym} 1600 -600 0 0 {name=Cw0 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 -630 0 1 {name=l163 lab=pg}
C {lab_pin.sym} 1600 -570 0 1 {name=l164 lab=vssa}
C {capa.sym} 1720 -600 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1720 -630 0 1 {name=l165 lab=tail1}
C {lab_pin.sym} 1720 -570 0 1 {name=l166 lab=vssa}
C {capa.sym} 1840 -600 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1840 -630 0 1 {name=l167 lab=tail2}
C {lab_pin.sym} 1840 -570 0 1 {name=l168 lab=vssa}
C {capa.sym} 1960 -600 0 0 {name=Cw3 m=1 value=15f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1960 -630 0 1 {name=l169 lab=xa}
C {lab_pin.sym} 1960 -570 0 1 {name=l170 lab=vssa}
C {capa.sym} 2080 -600 0 0 {name=Cw4 m=1 value=15f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 -630 0 1 {name=l171 lab=xb}
C {lab_pin.sym} 2080 -570 0 1 {name=l172 lab=vssa}
C {capa.sym} 2200 -600 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2200 -630 0 1 {name=l173 lab=ya}
C {lab_pin.sym} 2200 -570 0 1 {name=l174 lab=vssa}
C {capa.sym} 2320 -600 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2320 -630 0 1 {name=l175 lab=yb}
C {lab_pin.sym} 2320 -570 0 1 {name=l176 lab=vssa}
C {capa.sym} 2440 -600 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2440 -630 0 1 {name=l177 lab=sat}
C {lab_pin.sym} 2440 -570 0 1 {name=l178 lab=vssa}
C {capa.sym} 2560 -600 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2560 -630 0 1 {name=l179 lab=pa}
C {lab_pin.sym} 2560 -570 0 1 {name=l180 lab=vssa}
C {capa.sym} 2680 -600 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2680 -630 0 1 {name=l181 lab=pb}
C {lab_pin.sym} 2680 -570 0 1 {name=l182 lab=vssa}
C {capa.sym} 2800 -600 0 0 {name=Cw10 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 -630 0 1 {name=l183 lab=ln}
C {lab_pin.sym} 2800 -570 0 1 {name=l184 lab=vssa}
C {capa.sym} 2920 -600 0 0 {name=Cw11 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2920 -630 0 1 {name=l185 lab=lp}
C {lab_pin.sym} 2920 -570 0 1 {name=l186 lab=vssa}
C {capa.sym} 3040 -600 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3040 -630 0 1 {name=l187 lab=q}
C {lab_pin.sym} 3040 -570 0 1 {name=l188 lab=vssa}
C {capa.sym} 3160 -600 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3160 -630 0 1 {name=l189 lab=qb}
C {lab_pin.sym} 3160 -570 0 1 {name=l190 lab=vssa}
C {capa.sym} 3280 -600 0 0 {name=Cw14 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3280 -630 0 1 {name=l191 lab=clkb}
C {lab_pin.sym} 3280 -570 0 1 {name=l192 lab=vssa}
C {capa.sym} 3400 -600 0 0 {name=Cw15 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3400 -630 0 1 {name=l193 lab=out}
C {lab_pin.sym} 3400 -570 0 1 {name=l194 lab=vssa}
T {estimated wire loads} 1600 -700 0 0 0.2 0.2 {}
