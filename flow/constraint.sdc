current_design sar_ctrl

set period 500.0
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# comparator clock, the inverted cal clock gated by the strobe
create_generated_clock -name comp_clk -source [get_ports clk_cal] -divide_by 1 -invert [get_ports comp_clk]

# kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# comparator decision, taken on the next rising edge
set_input_delay -clock clk_cal -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk_cal -clock_fall -min 0.5 [get_ports comp]

# the DAC and the loop settle in the half cycle before the strobe, so the code
# must reach the pins within 5 ns of the rising edge
set data_outputs [get_ports {trim[*] half cal_done pre_en pch}]
set_output_delay -clock clk_cal -max [expr {$period - 5.0}] $data_outputs
set_output_delay -clock clk_cal -min 0.0 $data_outputs

# en is asynchronous: every register that it releases holds its reset value
# until the synchroniser's second stage rises, so only the reach of the release
# is bounded and its hold is not checked
set_max_delay -ignore_clock_latency -from [get_ports en] 10.0
set_false_path -hold -from [get_ports en]

# pch follows en through one gate with no clock involved
set_false_path -from [get_ports en] -to [get_ports pch]
