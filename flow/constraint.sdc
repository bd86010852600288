# ilmota_ctrl timing at 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Asynchronous inputs: en, rate and sc_req pass two-flop synchronisers, and apart from their
# first stages no flop changes on the first edge after rst_n or en releases it.
set_false_path -from [get_ports {en rate sc_req rst_n}]

# sample_rst is not sampled here and reaches rst through one gate
set_max_delay 5.0 -from [get_ports sample_rst] -to [get_ports rst]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
