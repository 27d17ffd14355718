tfc oscillator at mid trim codes, from power-down
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save clk_out
tran 1n 20u 0 2n
wrdata clock.txt v(clk_out)
.endc
.end
