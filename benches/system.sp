tfc macro with its conversion logic, from reset and start to ready
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}

* bench clock at 4 MHz, reset and start
* clk_ref runs at 4 MHz here to shorten the run, with blank_cycles 40 keeping 10 us of blanking
* and the 24-cycle guard still more than five periods of the slowest corner's clock
vclk_ref clk_ref_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk_ref clk_ref_source clk_ref 1k
cclk_ref clk_ref 0 2f
vrst_n rst_n_source 0 pwl(0 0 0.125u 0 0.127u {vdd})
rrst_n rst_n_source rst_n 1k
crst_n rst_n 0 2f
vstart start_source 0 pwl(0 0 0.625u 0 0.627u {vdd} 0.875u {vdd} 0.877u 0)
rstart start_source start 1k
cstart start 0 2f

* logic inputs
ainputs [clk_ref rst_n start clk_out] [clk_ref_d rst_n_d start_d clk_osc] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
ahigh high tie_high
.model tie_high d_pullup
alow low tie_low
.model tie_low d_pulldown

* single shot, blank_cycles 40, window_cycles 50
alogic [clk_ref_d rst_n_d start_d low
+ low low high low high low low low
+ low low low low low low low low low low high high low low high low
+ clk_osc]
+ [pd_n_d count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ ready enable] system_logic
.model system_logic d_cosim simulation="ivlng" sim_args=["system_logic.vvp"] delay=0.3n

* pd back into the macro
* the logic drives pd_n, and the bridge maps its initial zero and any unknown to pd high, so
* the macro stays powered down from the operating point until tfc_ctrl releases it
apd [pd_n_d] [pd_logic] logic_output
.model logic_output dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=2n t_fall=2n)
rpd pd_logic pd 1k

.control
set num_threads=1
shell iverilog -g2012 -s system_logic -o system_logic.vvp $ROOT/benches/system_logic.sv $ROOT/rtl/tfc_ctrl.sv
if $shellstatus <> 0
  echo Error: iverilog could not compile the conversion logic
  quit 1
end

* pd falls at 0.75 us, the window runs from 11.0 to 23.5 us, ready rises at 29.5 us and pd one
* clk_ref cycle later, so the run stops between the two and the record ends on a running clock
save clk_out clk_ref pd
esave ready enable count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
tran 1n 29.6u 0 2n
wrdata clock.txt v(clk_out)
wrdata conversion.txt v(clk_ref) v(pd) v(clk_out)
eprvcd ready enable count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 > logic.vcd
.endc
.end
