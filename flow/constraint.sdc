# tune_ctrl constraints

current_design tune_ctrl

set clk_period 62.5

# Define the 16 MHz reference clock
create_clock -name clk -period $clk_period [get_ports clk]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Time the reset against the rising edge
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Time the decisions from the falling edge, because the strobe rises there
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {dec_l dec_h dec_m}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {dec_l dec_h dec_m}]

# Budget the switch drivers in the analog core
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Leave the mode decode untimed
# MODE is a static pin, sampled by the latch that RST_N opens, and S1, S2, S3 and LOW change
# only in reset. LCODE keeps its clocked budget, because it follows CODE.
set_false_path -from [get_ports {mode[*]}]
set_false_path -to [get_ports {s1 s2 s3 low}]
