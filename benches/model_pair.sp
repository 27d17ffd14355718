tfc pnp pair at the core's 1:8 ratio and emitter current, for the model's delta V_BE
.include blocks.spice
.include settings.spice

* the kit's own units, so the pair carries the device's high injection, base current and
* series resistance but none of the core's wiring. in a mismatch sample they take their own
* draw, about 60 uV of delta V_BE against the 0.9 mV of OTA1's offset.
xq1 0 0 qa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 0 0 qb sky130_fd_pr__pnp_05v5_W3p40L3p40
iq1 0 qa 4u
iq2 0 qb 4u

.control
set num_threads=1
set case = 1
while $case <= $case_count
  set temperature = $temperatures[$case]
  set current = $currents[$case]
  alter iq1 dc = $current
  alter iq2 dc = $current
  option temp = $temperature
  op
  let delta_vbe = v(qa) - v(qb)
  echo "$temperature $&delta_vbe" >> pair.txt
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
