tfc comparator decisions at the oscillator's own ramp, at vdd, 1.62 and 1.98 V
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
save xtop.vcap xtop.vth xtop.phase vdd
tran 0.2n 10u 0 0.5n
wrdata decisions.txt v(xtop.vcap) v(xtop.vth) v(xtop.phase)/v(vdd)
alterparam vdd=1.62
reset
tran 0.2n 10u 0 0.5n
wrdata decisions_low.txt v(xtop.vcap) v(xtop.vth) v(xtop.phase)/v(vdd)
alterparam vdd=1.98
reset
tran 0.2n 10u 0 0.5n
wrdata decisions_high.txt v(xtop.vcap) v(xtop.vth) v(xtop.phase)/v(vdd)
.endc
.end
