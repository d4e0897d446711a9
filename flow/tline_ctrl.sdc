# tline_ctrl constraints

current_design tline_ctrl

# clock ref at its fastest, 128.125 MHz
create_clock -name ref -period 7.80 [get_ports ref]

# clock div_clk from the analog divider, at most 4.7 GHz / 32
create_clock -name div_clk -period 6.80 [get_ports div_clk]

# The Gray count crosses through two flops and div_rstb releases a stopped div_clk, so the two
# clocks are timed apart.
set_clock_groups -asynchronous -group {ref} -group {div_clk}

# add margins for jitter and the ideal clock's edges
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive the inputs from a kit buffer and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# time the register port and the reset from ref outside
set ref_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref -max 2.00 $ref_inputs
set_input_delay -clock ref -min 0.20 $ref_inputs

# time the read data and the analog controls against ref
set ref_outputs [all_outputs]
set_output_delay -clock ref -max 2.00 $ref_outputs
set_output_delay -clock ref -min 0.00 $ref_outputs
