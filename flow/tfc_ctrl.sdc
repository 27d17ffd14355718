current_design tfc_ctrl

# clocks
create_clock -name clk_ref -period 1000.0 [get_ports clk_ref]
# 5 MHz covers the fastest trim pair, 4.66 MHz at fast_hot and 70 C
create_clock -name clk_osc -period 200.0 [get_ports clk_osc]
set_clock_uncertainty 0.25 [all_clocks]

# the clocks are unrelated and every crossing is untimed, because window_enable and the Gray
# count pass two flops, the count is read 16 clk_ref cycles after the window, once it is still,
# and osc_run is released at least one clk_ref cycle before the enable reaches the clk_osc flops
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_osc]

# rst_n is released through its own synchroniser
set_input_delay 200.0 -clock clk_ref [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ports in the clk_ref domain
set_input_delay 200.0 -clock clk_ref [get_ports {start continuous blank_cycles[*] window_cycles[*]}]
set_output_delay 200.0 -clock clk_ref [get_ports {pd ready count[*]}]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
