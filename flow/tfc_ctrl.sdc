current_design tfc_ctrl

# clocks
# clk_ref is timed at 4 MHz, the rate of the system deck, which covers the nominal 1 MHz
create_clock -name clk_ref -period 250.0 [get_ports clk_ref]
# 5 MHz covers the fastest trim pair, 4.66 MHz at fast_hot and 70 C
create_clock -name clk_osc -period 200.0 [get_ports clk_osc]
set_clock_uncertainty 0.25 [all_clocks]

# clock crossings
# window_enable and osc_run are the only paths from clk_ref to clk_osc. The enable passes two
# flops, and osc_run is released at least one clk_ref cycle before the enable reaches them.
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_osc]

# gray_code to gray_meta is the only path from clk_osc to clk_ref. Its bits must arrive within
# one clk_osc period of each other, so that a sample sees at most one bit in change; the count
# itself is read 22 clk_ref cycles after the window closes, once it is still.
set_max_delay -ignore_clock_latency -from [get_clocks clk_osc] -to [get_clocks clk_ref] 200.0
set_false_path -hold -from [get_clocks clk_osc] -to [get_clocks clk_ref]

# rst_n is released through its own synchroniser
set_input_delay 50.0 -clock clk_ref [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ports in the clk_ref domain
set_input_delay 50.0 -clock clk_ref [get_ports {start continuous blank_cycles[*] window_cycles[*]}]
set_output_delay 50.0 -clock clk_ref [get_ports {pd ready count[*]}]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
