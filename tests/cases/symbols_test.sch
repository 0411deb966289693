v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {iopin.sym} -140 -40 0 1 {name=p1 lab=bias_iref}
C {iopin.sym} -140 -20 0 1 {name=p2 lab=bias_en}
C {iopin.sym} -140 0 0 1 {name=p3 lab=bias_enb}
C {iopin.sym} 140 -40 0 0 {name=p4 lab=bias_vcm}
C {iopin.sym} 140 -20 0 0 {name=p5 lab=bias_ib_mix}
C {iopin.sym} 140 0 0 0 {name=p6 lab=bias_ib_tia}
C {iopin.sym} 140 20 0 0 {name=p7 lab=bias_ib_dac}
C {iopin.sym} 140 40 0 0 {name=p8 lab=bias_ib_cmp}
C {iopin.sym} 0 -80 0 0 {name=p9 lab=bias_vdda}
C {iopin.sym} 0 80 0 0 {name=p10 lab=bias_vssa}
C {mixer.sym} 600 0 0 0 {name=xmixer}
C {iopin.sym} 460 -50 0 1 {name=p11 lab=mixer_rf_p}
C {iopin.sym} 460 -30 0 1 {name=p12 lab=mixer_rf_n}
C {iopin.sym} 740 -50 0 0 {name=p13 lab=mixer_if_p}
C {iopin.sym} 740 -30 0 0 {name=p14 lab=mixer_if_n}
C {iopin.sym} 460 -10 0 1 {name=p15 lab=mixer_g_p}
C {iopin.sym} 460 10 0 1 {name=p16 lab=mixer_g_n}
C {iopin.sym} 740 -10 0 0 {name=p17 lab=mixer_vg}
C {iopin.sym} 740 10 0 0 {name=p18 lab=mixer_vcm}
C {iopin.sym} 460 50 0 1 {name=p19 lab=mixer_ib}
C {iopin.sym} 460 30 0 1 {name=p20 lab=mixer_pch}
C {iopin.sym} 600 -90 0 0 {name=p21 lab=mixer_vdda}
C {iopin.sym} 600 90 0 0 {name=p22 lab=mixer_vssa}
C {lo_input.sym} 1200 0 0 0 {name=xlo_input}
C {iopin.sym} 1060 -20 0 1 {name=p23 lab=lo_input_lo_p}
C {iopin.sym} 1060 0 0 1 {name=p24 lab=lo_input_lo_n}
C {iopin.sym} 1340 -20 0 0 {name=p25 lab=lo_input_g_p}
C {iopin.sym} 1340 0 0 0 {name=p26 lab=lo_input_g_n}
C {iopin.sym} 1340 20 0 0 {name=p27 lab=lo_input_vg}
C {iopin.sym} 1060 20 0 1 {name=p28 lab=lo_input_enb}
C {iopin.sym} 1200 60 0 0 {name=p29 lab=lo_input_vssa}
C {tia.sym} 0 500 0 0 {name=xtia}
C {iopin.sym} -140 450 0 1 {name=p30 lab=tia_if_p}
C {iopin.sym} -140 470 0 1 {name=p31 lab=tia_if_n}
C {iopin.sym} 140 450 0 0 {name=p32 lab=tia_bb_p}
C {iopin.sym} 140 470 0 0 {name=p33 lab=tia_bb_n}
C {iopin.sym} 140 490 0 0 {name=p34 lab=tia_drv_p}
C {iopin.sym} 140 510 0 0 {name=p35 lab=tia_drv_n}
C {iopin.sym} -140 490 0 1 {name=p36 lab=tia_vcm}
C {iopin.sym} -140 510 0 1 {name=p37 lab=tia_ib}
C {iopin.sym} -140 530 0 1 {name=p38 lab=tia_en}
C {iopin.sym} -140 550 0 1 {name=p39 lab=tia_enb}
C {iopin.sym} 0 410 0 0 {name=p40 lab=tia_vdda}
C {iopin.sym} 0 590 0 0 {name=p41 lab=tia_vssa}
C {trim_dac.sym} 600 500 0 0 {name=xtrim_dac}
C {iopin.sym} 480 410 0 1 {name=p42 lab=trim_dac_t0}
C {iopin.sym} 480 430 0 1 {name=p43 lab=trim_dac_t1}
C {iopin.sym} 480 450 0 1 {name=p44 lab=trim_dac_t2}
C {iopin.sym} 480 470 0 1 {name=p45 lab=trim_dac_t3}
C {iopin.sym} 480 490 0 1 {name=p46 lab=trim_dac_t4}
C {iopin.sym} 480 510 0 1 {name=p47 lab=trim_dac_t5}
C {iopin.sym} 480 530 0 1 {name=p48 lab=trim_dac_half}
C {iopin.sym} 720 410 0 0 {name=p49 lab=trim_dac_iout_p}
C {iopin.sym} 720 430 0 0 {name=p50 lab=trim_dac_iout_n}
C {iopin.sym} 480 550 0 1 {name=p51 lab=trim_dac_ib}
C {iopin.sym} 480 570 0 1 {name=p52 lab=trim_dac_en}
C {iopin.sym} 480 590 0 1 {name=p53 lab=trim_dac_enb}
C {iopin.sym} 600 370 0 0 {name=p54 lab=trim_dac_vdda}
C {iopin.sym} 600 630 0 0 {name=p55 lab=trim_dac_vssa}
C {comparator.sym} 1200 500 0 0 {name=xcomparator}
C {iopin.sym} 1060 460 0 1 {name=p56 lab=comparator_inp}
C {iopin.sym} 1060 480 0 1 {name=p57 lab=comparator_inn}
C {iopin.sym} 1060 500 0 1 {name=p58 lab=comparator_clk}
C {iopin.sym} 1060 520 0 1 {name=p59 lab=comparator_pre_en}
C {iopin.sym} 1340 460 0 0 {name=p60 lab=comparator_out}
C {iopin.sym} 1060 540 0 1 {name=p61 lab=comparator_ib}
C {iopin.sym} 1200 420 0 0 {name=p62 lab=comparator_vdda}
C {iopin.sym} 1200 580 0 0 {name=p63 lab=comparator_vssa}
