tfc wake-up from power-down to a settled period, cold and after a run
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
* cold wake at 2 us, then 10 us of power-down after a run and a second wake at 37 us
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 27u 0 27.002u {vdd} 37u {vdd} 37.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save clk_out
tran 1n 62u 0 2n
wrdata clock.txt v(clk_out)
.endc
.end
