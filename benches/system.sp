tfc macro with its conversion logic, from reset and start to ready
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}

* bench clock at 1 MHz, reset and start
vclk_ref clk_ref_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk_ref clk_ref_source clk_ref 1k
cclk_ref clk_ref 0 2f
vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst_n rst_n_source rst_n 1k
crst_n rst_n 0 2f
vstart start_source 0 pwl(0 0 2.5u 0 2.502u {vdd} 3.5u {vdd} 3.502u 0)
rstart start_source start 1k
cstart start 0 2f

* logic inputs
ainputs [clk_ref rst_n start clk_out] [clk_ref_d rst_n_d start_d clk_osc] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
ahigh high tie_high
.model tie_high d_pullup
alow low tie_low
.model tie_low d_pulldown

* single shot, blank_cycles 20, window_cycles 50
alogic [clk_ref_d rst_n_d start_d low
+ low low low high low high low low
+ low low low low low low low low low low high high low low high low
+ clk_osc]
+ [pd_d count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ ready window] system_logic
.model system_logic d_cosim simulation="ivlng" sim_args=["system_logic.vvp"] delay=0.3n

* pd back into the macro
* d_cosim outputs start at zero, so the operating point holds pd high until the first clk_ref
* edge resets the logic and its own pd takes over, 3 ns into the run.
apd [pd_d] [pd_logic] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
rpd pd_logic pd 1k
.ic v(pd)={vdd}

.control
set num_threads=1
shell iverilog -g2012 -s system_logic -o system_logic.vvp $ROOT/benches/system_logic.sv $ROOT/rtl/tfc_ctrl.sv
if $shellstatus <> 0
  echo Error: iverilog could not compile the conversion logic
  quit 1
end

* ready rises at 98 us and pd one clk_ref cycle later, so the run stops between the two
* and the record ends on a running clock
save clk_out
esave ready window count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
tran 1n 98.5u 0 2n
wrdata clock.txt v(clk_out)

* the window is the counter's own synchronised enable, so the edges are taken where the counter
* takes them, with both ends delayed alike by the synchroniser and the clk_osc edge itself
eprvcd ready window count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 > logic.vcd
.endc
.end
