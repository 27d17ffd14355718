tfc ota input offsets at the core operating point, mid trim codes
.include ../cells/tfc_core.spice
.include loop.inc

vdd vdd 0 {vdd}

.control
set num_threads=1
* a failed newton solve falls back to a transient operating point, so give it time to settle both loops
optran 1 1 1 100n 200u 0
op
let ota1_offset_mv = 1000*(v(xcore.sense1)-v(qa))
let ota2_offset_mv = 1000*(v(xcore.sense2)-v(xcore.qb))
print ota1_offset_mv ota2_offset_mv
.endc
.end
