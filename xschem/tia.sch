v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=if_p}
C {ipin.sym} -300 40 0 0 {name=p2 lab=if_n}
C {opin.sym} -300 80 0 0 {name=p3 lab=bb_p}
C {opin.sym} -300 120 0 0 {name=p4 lab=bb_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=drv_p}
C {opin.sym} -300 200 0 0 {name=p6 lab=drv_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 280 0 0 {name=p8 lab=ib}
C {ipin.sym} -300 320 0 0 {name=p9 lab=en}
C {ipin.sym} -300 360 0 0 {name=p10 lab=enb}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdda}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MREF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdda}
T {reference diode, 10 uA} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MTAIL L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=vdda}
T {tail 100 uA} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MSRCP L=1 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 330 0 1 {name=l11 lab=drv_p}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=vdda}
T {second stage source 130 uA} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MSRCN L=1 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 330 0 1 {name=l15 lab=drv_n}
C {lab_pin.sym} 1220 300 0 1 {name=l16 lab=vdda}
T {second stage source 130 uA} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MCTAIL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1620 330 0 1 {name=l19 lab=ctail}
C {lab_pin.sym} 1620 300 0 1 {name=l20 lab=vdda}
T {cmfb tail, sense side, 10 uA} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MCTAILR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 2020 330 0 1 {name=l23 lab=ctail_r}
C {lab_pin.sym} 2020 300 0 1 {name=l24 lab=vdda}
T {cmfb tail, reference side, 10 uA} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MINP L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=if_p}
C {lab_pin.sym} 2420 330 0 1 {name=l27 lab=x_p}
C {lab_pin.sym} 2420 300 0 1 {name=l28 lab=vdda}
T {lvt pair, body on vdda keeps V_DS up at ff_hot} 2460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MINN L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=if_n}
C {lab_pin.sym} 2820 330 0 1 {name=l31 lab=x_n}
C {lab_pin.sym} 2820 300 0 1 {name=l32 lab=vdda}
T {L=1 for gain, 120 um2 for offset} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLDP L=1 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=x_p}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=cm_d}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vssa}
T {load, 5.5 x cmfb diode, W/L of 22 keeps cm_d low} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MLDN L=1 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=x_n}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=cm_d}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vssa}
T {L=1 keeps the cm_d pole above the cm crossover} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MBLDP L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=x_p}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vdda}
T {bleed pulls x up if the pair is cut off, its width balances the cmfb pair} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MBLDN L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 1220 630 0 1 {name=l47 lab=x_n}
C {lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdda}
T {removes the latched state with bb high} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MOUTP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l49 lab=drv_p}
C {lab_pin.sym} 1580 600 0 0 {name=l50 lab=x_p}
C {lab_pin.sym} 1620 630 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1620 600 0 1 {name=l52 lab=vssa}
T {lvt keeps x low, so the pair V_DS stays up} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MOUTN L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 lab=drv_n}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=x_n}
C {lab_pin.sym} 2020 630 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vssa}
T {with 4 pF of load} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RZP W=2 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 1 {name=l57 lab=x_p}
C {lab_pin.sym} 2400 630 0 1 {name=l58 lab=z_p}
C {lab_pin.sym} 2380 600 0 0 {name=l59 lab=vssa}
T {nulling resistor, LHP zero near the output pole} 2460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RZN W=2 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l60 lab=x_n}
C {lab_pin.sym} 2800 630 0 1 {name=l61 lab=z_n}
C {lab_pin.sym} 2780 600 0 0 {name=l62 lab=vssa}
T {nulling resistor} 2860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CCP W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l63 lab=z_p}
C {lab_pin.sym} 0 930 0 1 {name=l64 lab=drv_p}
T {miller cap, sets GBW} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CCN W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l65 lab=z_n}
C {lab_pin.sym} 400 930 0 1 {name=l66 lab=drv_n}
T {miller cap} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RFP W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 1 {name=l67 lab=if_p}
C {lab_pin.sym} 800 930 0 1 {name=l68 lab=bb_n}
C {lab_pin.sym} 780 900 0 0 {name=l69 lab=vssa}
T {R_F 15 kohm} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RFN W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 1 {name=l70 lab=if_n}
C {lab_pin.sym} 1200 930 0 1 {name=l71 lab=bb_p}
C {lab_pin.sym} 1180 900 0 0 {name=l72 lab=vssa}
T {R_F 15 kohm} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CFP W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l73 lab=if_p}
C {lab_pin.sym} 1600 930 0 1 {name=l74 lab=bb_n}
T {C_F from the phase margin with switches off} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CFN W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l75 lab=if_n}
C {lab_pin.sym} 2000 930 0 1 {name=l76 lab=bb_p}
T {C_F} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CINP W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l77 lab=if_p}
C {lab_pin.sym} 2400 930 0 1 {name=l78 lab=vssa}
T {C_in 2 pF} 2460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CINN W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l79 lab=if_n}
C {lab_pin.sym} 2800 930 0 1 {name=l80 lab=vssa}
T {C_in 2 pF} 2860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RSP W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l81 lab=bb_p}
C {lab_pin.sym} 0 1230 0 1 {name=l82 lab=sense}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=vssa}
T {cm sense 100 kohm} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RSN W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 1 {name=l84 lab=bb_n}
C {lab_pin.sym} 400 1230 0 1 {name=l85 lab=sense}
C {lab_pin.sym} 380 1200 0 0 {name=l86 lab=vssa}
T {cm sense 100 kohm} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CSP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l87 lab=bb_p}
C {lab_pin.sym} 800 1230 0 1 {name=l88 lab=sense}
T {keeps the sense pole above the loop} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CSN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l89 lab=bb_n}
C {lab_pin.sym} 1200 1230 0 1 {name=l90 lab=sense}
T {sense bypass} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MCMS L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l91 lab=ctail}
C {lab_pin.sym} 1580 1200 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 1620 1230 0 1 {name=l93 lab=cm_d}
C {lab_pin.sym} 1620 1200 0 1 {name=l94 lab=vdda}
T {cmfb pair in weak inversion, body on vdda lifts ctail above cm_d} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RCM W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l95 lab=ctail}
C {lab_pin.sym} 2000 1230 0 1 {name=l96 lab=ctail_r}
C {lab_pin.sym} 1980 1200 0 0 {name=l97 lab=vssa}
T {46 kohm between split tails, no DC drop, holds the cm crossover near 20 MHz} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=MCMR L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l98 lab=ctail_r}
C {lab_pin.sym} 2380 1200 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 2420 1230 0 1 {name=l100 lab=cm_o}
C {lab_pin.sym} 2420 1200 0 1 {name=l101 lab=vdda}
T {cmfb pair, reference side} 2460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MCMD L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l102 lab=cm_d}
C {lab_pin.sym} 2780 1200 0 0 {name=l103 lab=cm_d}
C {lab_pin.sym} 2820 1230 0 1 {name=l104 lab=vssa}
C {lab_pin.sym} 2820 1200 0 1 {name=l105 lab=vssa}
T {diode drives the loads, 2 fingers against 11} 2860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MCMO L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l106 lab=cm_o}
C {lab_pin.sym} -20 1500 0 0 {name=l107 lab=cm_o}
C {lab_pin.sym} 20 1530 0 1 {name=l108 lab=vssa}
C {lab_pin.sym} 20 1500 0 1 {name=l109 lab=vssa}
T {balancing diode} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MOFFREF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 380 1500 0 0 {name=l111 lab=en}
C {lab_pin.sym} 420 1530 0 1 {name=l112 lab=ib}
C {lab_pin.sym} 420 1500 0 1 {name=l113 lab=vdda}
T {holds the pfet mirrors off} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MOFFXP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l114 lab=x_p}
C {lab_pin.sym} 780 1500 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 820 1530 0 1 {name=l116 lab=vssa}
C {lab_pin.sym} 820 1500 0 1 {name=l117 lab=vssa}
T {second stage off} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MOFFXN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l118 lab=x_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 1220 1530 0 1 {name=l120 lab=vssa}
C {lab_pin.sym} 1220 1500 0 1 {name=l121 lab=vssa}
T {second stage off} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MOFFCM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l122 lab=cm_d}
C {lab_pin.sym} 1580 1500 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 1620 1530 0 1 {name=l124 lab=vssa}
C {lab_pin.sym} 1620 1500 0 1 {name=l125 lab=vssa}
T {loads off} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MOFFBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l126 lab=bb_p}
C {lab_pin.sym} 1980 1500 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 2020 1530 0 1 {name=l128 lab=vssa}
C {lab_pin.sym} 2020 1500 0 1 {name=l129 lab=vssa}
T {outputs to vssa when off} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MOFFBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l130 lab=bb_n}
C {lab_pin.sym} 2380 1500 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 2420 1530 0 1 {name=l132 lab=vssa}
C {lab_pin.sym} 2420 1500 0 1 {name=l133 lab=vssa}
T {outputs to vssa when off} 2460 1540 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CW1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 1470 0 1 {name=l134 lab=tail}
C {lab_pin.sym} 2800 1530 0 1 {name=l135 lab=vssa}
T {estimated wire load} 2860 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CW2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1770 0 1 {name=l136 lab=x_p}
C {lab_pin.sym} 0 1830 0 1 {name=l137 lab=vssa}
T {estimated wire load} 60 1840 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 1770 0 1 {name=l138 lab=x_n}
C {lab_pin.sym} 400 1830 0 1 {name=l139 lab=vssa}
T {estimated wire load} 460 1840 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=CW4 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 1770 0 1 {name=l140 lab=z_p}
C {lab_pin.sym} 800 1830 0 1 {name=l141 lab=vssa}
T {estimated wire load} 860 1840 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=CW5 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 1770 0 1 {name=l142 lab=z_n}
C {lab_pin.sym} 1200 1830 0 1 {name=l143 lab=vssa}
T {estimated wire load} 1260 1840 0 0 0.2 0.2 {}
C {capa.sym} 1600 1800 0 0 {name=CW6 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 1770 0 1 {name=l144 lab=ib}
C {lab_pin.sym} 1600 1830 0 1 {name=l145 lab=vssa}
T {estimated wire load} 1660 1840 0 0 0.2 0.2 {}
C {capa.sym} 2000 1800 0 0 {name=CW7 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 1770 0 1 {name=l146 lab=ctail}
C {lab_pin.sym} 2000 1830 0 1 {name=l147 lab=vssa}
T {estimated wire load} 2060 1840 0 0 0.2 0.2 {}
C {capa.sym} 2400 1800 0 0 {name=CW8 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2400 1770 0 1 {name=l148 lab=ctail_r}
C {lab_pin.sym} 2400 1830 0 1 {name=l149 lab=vssa}
T {estimated wire load} 2460 1840 0 0 0.2 0.2 {}
C {capa.sym} 2800 1800 0 0 {name=CW9 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 1770 0 1 {name=l150 lab=sense}
C {lab_pin.sym} 2800 1830 0 1 {name=l151 lab=vssa}
T {estimated wire load} 2860 1840 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=CW10 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 2070 0 1 {name=l152 lab=cm_d}
C {lab_pin.sym} 0 2130 0 1 {name=l153 lab=vssa}
T {estimated wire load} 60 2140 0 0 0.2 0.2 {}
C {capa.sym} 400 2100 0 0 {name=CW11 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 2070 0 1 {name=l154 lab=cm_o}
C {lab_pin.sym} 400 2130 0 1 {name=l155 lab=vssa}
T {estimated wire load} 460 2140 0 0 0.2 0.2 {}
C {capa.sym} 800 2100 0 0 {name=CW12 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 2070 0 1 {name=l156 lab=drv_p}
C {lab_pin.sym} 800 2130 0 1 {name=l157 lab=vssa}
T {estimated wire load} 860 2140 0 0 0.2 0.2 {}
C {capa.sym} 1200 2100 0 0 {name=CW13 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 2070 0 1 {name=l158 lab=drv_n}
C {lab_pin.sym} 1200 2130 0 1 {name=l159 lab=vssa}
T {estimated wire load} 1260 2140 0 0 0.2 0.2 {}
C {capa.sym} 1600 2100 0 0 {name=CW14 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 2070 0 1 {name=l160 lab=if_p}
C {lab_pin.sym} 1600 2130 0 1 {name=l161 lab=vssa}
T {estimated wire load} 1660 2140 0 0 0.2 0.2 {}
C {capa.sym} 2000 2100 0 0 {name=CW15 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 2070 0 1 {name=l162 lab=if_n}
C {lab_pin.sym} 2000 2130 0 1 {name=l163 lab=vssa}
T {estimated wire load} 2060 2140 0 0 0.2 0.2 {}
