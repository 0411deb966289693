.subckt antsubrx_analog rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half pch
+ comp_clk pre_en comp bb_p bb_n vdda vssa
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa bias
xlo lo_p lo_n g_p g_n vg enb vssa lo_input
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix pch vdda vssa mixer
xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda vssa tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda vssa trim_dac
xcmp bb_p bb_n comp_clk pre_en comp ib_cmp vdda vssa comparator
.ends
