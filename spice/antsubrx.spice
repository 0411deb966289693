.subckt antsubrx rf_p rf_n lo_p lo_n iref clk_cal en bb_p bb_n cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0 vdda vssa vddd vssd

* inputs into the logic domain
xbuf_en en vssd vssd vddd vddd en_d sky130_fd_sc_hd__buf_1
xinv_en en_d vssd vssd vddd vddd enb_d sky130_fd_sc_hd__inv_1
xbuf_clk clk_cal vssd vssd vddd vddd clk_d sky130_fd_sc_hd__buf_1
xbuf_cmp comp vssd vssd vddd vddd comp_d sky130_fd_sc_hd__buf_1

* calibration logic
xsar en_d clk_d comp_d s0 s1 s2 s3 s4 s5 s_half s_done s_cclk s_pre s_pch sar_ctrl

* logic outputs into the analog cells
xbuf_t0 s0 vssd vssd vddd vddd trim0 sky130_fd_sc_hd__buf_1
xbuf_t1 s1 vssd vssd vddd vddd trim1 sky130_fd_sc_hd__buf_1
xbuf_t2 s2 vssd vssd vddd vddd trim2 sky130_fd_sc_hd__buf_1
xbuf_t3 s3 vssd vssd vddd vddd trim3 sky130_fd_sc_hd__buf_1
xbuf_t4 s4 vssd vssd vddd vddd trim4 sky130_fd_sc_hd__buf_1
xbuf_t5 s5 vssd vssd vddd vddd trim5 sky130_fd_sc_hd__buf_1
xbuf_half s_half vssd vssd vddd vddd half sky130_fd_sc_hd__buf_1
xbuf_cclk s_cclk vssd vssd vddd vddd comp_clk sky130_fd_sc_hd__buf_1
xbuf_pre s_pre vssd vssd vddd vddd pre_en sky130_fd_sc_hd__buf_1
xbuf_pch s_pch vssd vssd vddd vddd pch sky130_fd_sc_hd__buf_1
xbuf_done s_done vssd vssd vddd vddd cal_done sky130_fd_sc_hd__buf_1

* analog channel
xana rf_p rf_n lo_p lo_n iref en_d enb_d trim0 trim1 trim2 trim3 trim4 trim5 half pch
+ comp_clk pre_en comp bb_p bb_n vdda vssa antsubrx_analog
.ends
