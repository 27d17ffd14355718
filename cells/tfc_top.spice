.include tfc_core.spice

.subckt tfc_top vdd vss vref pd trim_r1_0 trim_r1_1 trim_r1_2 trim_r1_3 trim_r2_0 trim_r2_1 trim_r2_2 trim_r2_3 clk_out

* start-up, bias and power-down buffer
xstartup vdd vss pd pd_int pd_b gate_p gate_c pbias qa tfc_startup

* core, with both loops closed here
xcore vdd vss pd_int pd_b pbias qa gate_p gate_p gate_c gate_c itot icomp
+ trim_r1_0 trim_r1_1 trim_r1_2 trim_r1_3 trim_r2_0 trim_r2_1 trim_r2_2 trim_r2_3 tfc_core

* oscillator
xmirror itot charge discharge pd_int pd_b vdd vss tfc_mirror
xtiming charge discharge phase phaseb vcap pd_int pd_b vdd vss tfc_timing
xladder vref phase phaseb vth pd_int pd_b vdd vss tfc_ladder
xcomp vcap vth icomp phase phaseb clk_out pd_int pd_b vdd vss tfc_comp

.ends tfc_top
