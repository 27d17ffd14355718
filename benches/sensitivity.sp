tfc sensitivity from 32, 37 and 42 C at mid trim codes
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save clk_out
option temp=32
tran 1n 20u 0 2n
wrdata clock32.txt v(clk_out)
option temp=37
tran 1n 20u 0 2n
wrdata clock37.txt v(clk_out)
option temp=42
tran 1n 20u 0 2n
wrdata clock42.txt v(clk_out)
.endc
.end
