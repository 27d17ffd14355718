tfc period and ota1 input at 1.62 and 1.98 V
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save clk_out xtop.xcore.sense1 xtop.qa
alterparam vdd=1.62
reset
tran 1n 20u 0 2n
wrdata clock_low.txt v(clk_out)
wrdata offset_low.txt v(xtop.xcore.sense1)-v(xtop.qa)
alterparam vdd=1.98
reset
tran 1n 20u 0 2n
wrdata clock_high.txt v(clk_out)
wrdata offset_high.txt v(xtop.xcore.sense1)-v(xtop.qa)
.endc
.end
