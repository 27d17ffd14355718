tfc start-up on a 100 us supply ramp with pd low
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 pwl(0 0 100u {vdd})
rpd pd 0 1k

.control
set num_threads=1
save clk_out
tran 1n 130u 0 2n
wrdata clock.txt v(clk_out)
.endc
.end
