tfc oscillator at 0 C with the slowest trim pins, trim_r1 at 15 and trim_r2 at 0, which the core decodes as trim_r1 11
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save clk_out
alterparam r1_bit0=1
alterparam r1_bit1=1
alterparam r1_bit2=1
alterparam r1_bit3=1
alterparam r2_bit3=0
reset
option temp=0
tran 1n 100u 0 2n
wrdata clock.txt v(clk_out)
.endc
.end
