tfc supply current in power-down, running, and powered down again
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 25u 0 25.002u {vdd})
rpd pd_source pd 1k

.control
set num_threads=1
save i(vdd) i(vvref)
tran 1n 40u 0 2n
wrdata currents.txt i(vdd) i(vvref)
.endc
.end
