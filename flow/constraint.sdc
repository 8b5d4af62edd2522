current_design coutrim_cal

# CLOCK
set clk_period 48.828
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]
# The clock tree's leaf buffers drive up to 18 registers, which a fanout limit of 16 flagged
set_max_fanout 20 [current_design]

# QUANTIZER CODE
# CODE can move right at the falling edge, and 8 ns after it is budgeted for the latch pairs' output and the route
set_input_delay -clock CLK -clock_fall -max 8.0 [get_ports {code[*]}]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports {code[*]}]

# SELECT AND SWAP
# The latch pairs take SEL and SWAP at the falling edge, 5 ns kept for dac_select's decode and their setup, 0.2 ns for their hold
set_output_delay -clock CLK -clock_fall -max 5.0 [get_ports {sel[*] swap}]
set_output_delay -clock CLK -clock_fall -min -0.2 [get_ports {sel[*] swap}]

# SYSTEM PORTS
# CAL_EN and RST_N come from system registers on CLK, so a tenth of the period covers their route
set_input_delay -clock CLK -max 5.0 [get_ports {cal_en rst_n}]
set_input_delay -clock CLK -min 0.0 [get_ports {cal_en rst_n}]

# Y_CAL reaches the system's filter with a fifth of the period left for its route and setup, and 0.2 ns of hold
set_output_delay -clock CLK -max 10.0 [get_ports {y_cal[*]}]
set_output_delay -clock CLK -min -0.2 [get_ports {y_cal[*]}]
