# Constraints of the trim register: 10 MHz serial clock, 5 % derate
current_design gruref_trim_reg

set period 100.0
create_clock -name trim_clk -period $period [get_ports trim_clk]
set_clock_uncertainty -setup 0.2 [get_clocks trim_clk]
set_clock_uncertainty -hold 0.05 [get_clocks trim_clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# the host changes data, load and reset on the falling edge
set inputs [get_ports {trim_data trim_load reset_n}]
set_input_delay -clock trim_clk -max [expr 0.5 * $period + 5.0] $inputs
set_input_delay -clock trim_clk -min [expr 0.5 * $period] $inputs

# the codes drive the static trim muxes
set_output_delay -clock trim_clk -max 20.0 [all_outputs]
set_output_delay -clock trim_clk -min 0.0 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
