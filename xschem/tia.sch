v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -200 0 0 {name=p1 lab=if_p}
C {ipin.sym} -1300 -280 0 0 {name=p2 lab=if_n}
C {opin.sym} 2600 380 0 1 {name=p3 lab=bb_p}
C {opin.sym} 2600 420 0 1 {name=p4 lab=bb_n}
C {opin.sym} 2600 -320 0 1 {name=p5 lab=drv_p}
C {opin.sym} 2600 -340 0 1 {name=p6 lab=drv_n}
C {ipin.sym} 2600 -160 0 1 {name=p7 lab=vcm}
C {iopin.sym} -1300 -360 0 0 {name=p8 lab=ib}
C {ipin.sym} -1300 -440 0 0 {name=p9 lab=en}
C {ipin.sym} -1300 520 0 0 {name=p10 lab=enb}
C {iopin.sym} -1300 -560 0 0 {name=p11 lab=vdda}
C {iopin.sym} -1300 560 0 0 {name=p12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -440 0 0 {name=MOFFREF L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -960 -440 0 1 {name=l1 sig_type=std_logic lab=vdda}
T {holds the pfet mirrors off, L=1 so that en
from a vddd 0.36 V low leaves it off} -1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -440 0 0 {name=MREF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 -440 0 1 {name=l2 sig_type=std_logic lab=vdda}
T {reference diode, 10 uA} -760 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -440 0 0 {name=MBLDP L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -440 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {bleed pulls x up if the pair is cut off} -520 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -440 0 0 {name=MTAIL L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -440 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {tail 100 uA} 20 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -440 0 1 {name=MBLDN L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -440 0 0 {name=l5 sig_type=std_logic lab=vdda}
T {bleed, its width balances the cmfb pair} 320 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=MSRCP L=1 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -440 0 1 {name=l6 sig_type=std_logic lab=vdda}
T {second stage 130 uA} 840 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=MSRCN L=1 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -440 0 1 {name=l7 sig_type=std_logic lab=vdda}
T {second stage 130 uA} 1140 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=MCTAIL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -440 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {cmfb tail, sense side, 10 uA} 1540 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -440 0 0 {name=MCTAILR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -440 0 1 {name=l9 sig_type=std_logic lab=vdda}
T {cmfb tail, reference side} 1940 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=MINP L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l10 sig_type=std_logic lab=vdda}
T {lvt pair, body on vdda keeps V_DS up at ff_hot} -620 -166 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 1 {name=MINN L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -200 0 0 {name=l11 sig_type=std_logic lab=vdda}
T {L=1 for gain, 120 um2 for offset} 220 -166 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 120 0 0 {name=MLDP L=1 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 120 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 1 {name=MLDN L=1 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 120 0 0 {name=l13 sig_type=std_logic lab=vssa}
T {loads, 5.5 x the cmfb diode, lvt for
its lower flicker noise} -150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 120 0 0 {name=MOFFXP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 120 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 440 120 0 1 {name=MOFFXN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l15 sig_type=std_logic lab=vssa}
T {second stage off} -640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=MOUTP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 120 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {lvt keeps x low, so the pair V_DS stays up} 840 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 120 0 0 {name=MOUTN L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 120 0 1 {name=l17 sig_type=std_logic lab=vssa}
T {4 pF of load} 1140 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 -20 0 0 {name=RZP W=1.41 L=26.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -20 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 50 0 0 {name=CCP W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {nulling resistors 6.4 kohm, LHP zero near the output pole} 560 200 0 0 0.2 0.2 {}
T {miller caps 0.58 pF set GBW} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 -20 0 0 {name=RZN W=1.41 L=26.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 -20 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 50 0 0 {name=CCN W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1000 -100 0 0 {name=RFN W=1.41 L=71.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1040 -100 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -920 -100 0 0 {name=CFN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -100 0 0 {name=CINN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -700 -100 0 0 {name=RFP W=1.41 L=71.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -740 -100 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -100 0 0 {name=CFP W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -100 0 0 {name=CINP W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {R_F 16.7 kohm with C_F 0.51 pF, pole near 19 MHz keeps 6 MHz flat} -1240 20 0 0 0.2 0.2 {}
T {C_in 0.51 pF, more costs the off-state margin} -1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -160 0 0 {name=MCMS L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -160 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {cmfb pair in weak inversion, body on vdda lifts ctail above cm_d} 1540 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -160 0 1 {name=MCMR L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 -160 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1700 -250 0 0 {name=RCM W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -250 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -250 0 0 {name=CCM W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {21 kohm between split tails, no DC drop, lower is more accurate and less stable} 1540 -200 0 0 0.2 0.2 {}
T {0.13 pF lead for the cm loop} 1800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 120 0 0 {name=MCMD L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 120 0 1 {name=l25 sig_type=std_logic lab=vssa}
T {lvt diode drives the loads, 2 fingers against 11} 1540 184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 120 0 1 {name=MCMO L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 120 0 0 {name=l26 sig_type=std_logic lab=vssa}
T {balancing diode} 1960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MOFFCM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 300 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {loads off} 1340 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RSP W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 300 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2160 300 0 0 {name=RSN W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 300 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 300 0 0 {name=CSP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 300 0 0 {name=CSN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cm sense 100 kohm, bypass 0.39 pF leads the cm loop} 2000 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MOFFBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 480 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MOFFBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 480 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {outputs to vssa when off} 2300 590 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 -260 0 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_wire.sym} -180 -80 0 0 {name=l33 sig_type=std_logic lab=x_p}
C {lab_wire.sym} 180 -120 0 0 {name=l34 sig_type=std_logic lab=x_n}
C {lab_wire.sym} 680 10 0 0 {name=l35 sig_type=std_logic lab=z_p}
C {lab_wire.sym} 980 10 0 0 {name=l36 sig_type=std_logic lab=z_n}
C {lab_wire.sym} 1460 220 0 0 {name=l37 sig_type=std_logic lab=cm_d}
C {lab_wire.sym} 1880 60 0 0 {name=l38 sig_type=std_logic lab=cm_o}
C {lab_wire.sym} 1520 -280 0 0 {name=l39 sig_type=std_logic lab=ctail}
C {lab_wire.sym} 1880 -220 0 0 {name=l40 sig_type=std_logic lab=ctail_r}
C {lab_wire.sym} 1980 240 0 0 {name=l41 sig_type=std_logic lab=sense}
N -1300 -560 1920 -560 {}
N -1300 560 2460 560 {}
N -1300 -360 1880 -360 {}
N -1300 520 2420 520 {}
N -980 -440 -960 -440 {}
N -1300 -440 -1020 -440 {}
N -980 -470 -980 -560 {}
N -980 -410 -980 -360 {}
N -780 -440 -760 -440 {}
N -780 -470 -780 -560 {}
N -780 -410 -780 -360 {}
N -820 -440 -840 -440 {}
N -840 -440 -840 -360 {}
N -540 -440 -520 -440 {}
N -540 -470 -540 -560 {}
N -580 -440 -580 -360 {}
N 0 -440 20 -440 {}
N 0 -470 0 -560 {}
N -40 -440 -40 -360 {}
N 540 -440 520 -440 {}
N 540 -470 540 -560 {}
N 580 -440 580 -360 {}
N 820 -440 840 -440 {}
N 820 -470 820 -560 {}
N 780 -440 780 -360 {}
N 1120 -440 1140 -440 {}
N 1120 -470 1120 -560 {}
N 1080 -440 1080 -360 {}
N 1520 -440 1540 -440 {}
N 1520 -470 1520 -560 {}
N 1480 -440 1480 -360 {}
N 1920 -440 1940 -440 {}
N 1920 -470 1920 -560 {}
N 1880 -440 1880 -360 {}
N -180 -200 -160 -200 {}
N 180 -200 160 -200 {}
N 0 -410 0 -260 {}
N -180 -260 180 -260 {lab=tail}
N -180 -230 -180 -260 {}
N 180 -230 180 -260 {}
N -1300 -200 -220 -200 {}
N -1300 -280 240 -280 {}
N 240 -280 240 -200 {}
N 240 -200 220 -200 {}
N -180 120 -160 120 {}
N 180 120 160 120 {}
N -180 -170 -180 90 {lab=x_p}
N 180 -170 180 90 {lab=x_n}
N -180 150 -180 560 {}
N 180 150 180 560 {}
N -220 120 -260 120 {lab=cm_d}
N -260 120 -260 220 {lab=cm_d}
N -260 220 1460 220 {lab=cm_d}
N 220 120 260 120 {}
N 260 120 260 220 {}
N -540 -410 -540 -20 {}
N -540 -20 -180 -20 {}
N 540 -410 540 -20 {}
N 540 -20 180 -20 {}
N -420 120 -400 120 {}
N 420 120 400 120 {}
N -420 90 -420 40 {}
N -420 40 -180 40 {}
N 420 90 420 40 {}
N 420 40 180 40 {}
N -420 150 -420 560 {}
N 420 150 420 560 {}
N -460 120 -460 520 {}
N 460 120 460 520 {}
N 820 120 840 120 {}
N 1120 120 1140 120 {}
N 820 -410 820 90 {}
N 1120 -410 1120 90 {}
N 820 150 820 560 {}
N 1120 150 1120 560 {}
N -180 -80 760 -80 {}
N 760 -80 760 120 {}
N 760 120 780 120 {}
N 180 -120 1060 -120 {}
N 1060 -120 1060 120 {}
N 1060 120 1080 120 {}
N 660 -20 640 -20 {}
N 680 -50 680 -80 {}
N 680 10 680 20 {lab=z_p}
N 680 80 820 80 {}
N 960 -20 940 -20 {}
N 980 -50 980 -120 {}
N 980 10 980 20 {lab=z_n}
N 980 80 1120 80 {}
N 820 -320 2600 -320 {}
N 1120 -340 2600 -340 {}
N -1020 -100 -1040 -100 {}
N -1000 -130 -1000 -280 {}
N -920 -130 -920 -280 {}
N -1100 -130 -1100 -280 {}
N -720 -100 -740 -100 {}
N -700 -130 -700 -200 {}
N -620 -130 -620 -200 {}
N -800 -130 -800 -200 {}
N -1100 -70 -1100 560 {}
N -800 -70 -800 560 {}
N -1000 -70 -1000 -40 {}
N -1000 -40 -920 -40 {}
N -920 -70 -920 -40 {}
N -960 -40 -960 380 {}
N -960 380 2600 380 {}
N -700 -70 -700 -40 {}
N -700 -40 -620 -40 {}
N -620 -70 -620 -40 {}
N -660 -40 -660 420 {}
N -660 420 2600 420 {}
N 1520 -160 1540 -160 {}
N 1880 -160 1860 -160 {}
N 1520 -410 1520 -190 {lab=ctail}
N 1920 -410 1920 -250 {lab=ctail_r}
N 1920 -250 1880 -250 {lab=ctail_r}
N 1880 -250 1880 -190 {lab=ctail_r}
N 1680 -250 1660 -250 {}
N 1700 -280 1520 -280 {}
N 1700 -220 1780 -220 {}
N 1780 -220 1880 -220 {}
N 1780 -280 1700 -280 {}
N 1520 120 1540 120 {}
N 1880 120 1860 120 {}
N 1520 -130 1520 90 {lab=cm_d}
N 1880 -130 1880 90 {lab=cm_o}
N 1480 120 1460 120 {}
N 1460 60 1460 220 {}
N 1460 60 1520 60 {}
N 1920 120 1940 120 {}
N 1940 120 1940 60 {}
N 1940 60 1880 60 {}
N 1520 150 1520 560 {}
N 1880 150 1880 560 {}
N 1920 -160 2600 -160 {}
N 1480 -160 1440 -160 {lab=sense}
N 1440 -160 1440 -40 {lab=sense}
N 1440 -40 1980 -40 {lab=sense}
N 1980 -40 1980 240 {lab=sense}
N 1980 240 2240 240 {lab=sense}
N 1320 300 1340 300 {}
N 1320 270 1320 220 {}
N 1320 330 1320 560 {}
N 1280 300 1280 520 {}
N 1980 300 1960 300 {}
N 2000 270 2000 240 {}
N 2000 330 2000 380 {}
N 2140 300 2120 300 {}
N 2160 270 2160 240 {}
N 2160 330 2160 420 {}
N 2080 270 2080 240 {}
N 2080 330 2080 380 {}
N 2240 270 2240 240 {}
N 2240 330 2240 420 {}
N 2320 480 2340 480 {}
N 2460 480 2480 480 {}
N 2320 450 2320 380 {}
N 2460 450 2460 420 {}
N 2320 510 2320 560 {}
N 2460 510 2460 560 {}
N 2280 480 2280 520 {}
N 2420 480 2420 520 {}
