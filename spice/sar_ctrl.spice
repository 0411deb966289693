* needs build/logic/sar_ctrl.vvp from make logic, and $ROOT is filled in by signoff

.subckt sar_ctrl en clk_cal comp t0 t1 t2 t3 t4 t5 half cal_done comp_clk pre_en pch

* inputs at half the logic supply
aconvert_in [en clk_cal comp] [en_d clk_cal_d comp_d] sar_ctrl_in
.model sar_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* d_cosim fills each vector from its most significant bit
acore [en_d clk_cal_d comp_d]
+ [pch_d pre_en_d comp_clk_d cal_done_d half_d t5_d t4_d t3_d t2_d t1_d t0_d] null sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"]

aconvert_out [t0_d t1_d t2_d t3_d t4_d t5_d half_d cal_done_d comp_clk_d pre_en_d pch_d]
+ [t0 t1 t2 t3 t4 t5 half cal_done comp_clk pre_en pch] sar_ctrl_out
.model sar_ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n

.ends sar_ctrl
