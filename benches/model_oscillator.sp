tfc macro at mid trim codes from power-down, the transistor period that the model is compared with
.include blocks.spice
.include settings.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
option temp = $temperature
save clk_out
tran 1n $stop 0 2n
wrdata clock.txt v(clk_out)
.endc
.end
