# Constraints of cal_seq
current_design cal_seq

# clock phi1 at 100 kHz, in ns as in the kit's Liberty
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports: a kit buffer drives each input, 10 fF loads each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers ('-clock clk' before the tree)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2000.0 [get_ports decision]
set_input_delay {*}$outside -min 0.0 [get_ports decision]
set_output_delay {*}$outside -max 2000.0 [get_ports {trim_sign trim_mag[*] round cal cal_int done}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim_sign trim_mag[*] round cal cal_int done}]

# the asynchronous reset keeps a bound but no hold check: its release is synchronised inside
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 2000.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
