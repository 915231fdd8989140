# Back-off controller constraints

current_design comla_ctrl

set clk_period 1.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Sign-off derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, so the baseband logic that drives burst and level is
# assumed to sit on the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.4 [get_ports {burst level[*]}]
set_input_delay {*}$outside -min 0.05 [get_ports {burst level[*]}]
set_output_delay {*}$outside -max 0.3 [get_ports {bo[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {bo[*]}]

# rst_n is asynchronous and released through the two-register synchroniser,
# so it keeps a bound on its arrival but no hold check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
