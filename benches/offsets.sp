tfc ota and comparator input offsets at the core operating point, mid trim codes
.include ../cells/tfc_core.spice
.include loop.inc

vdd vdd 0 {vdd}
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
* a failed newton solve falls back to a transient operating point, so give it time to settle both loops
optran 1 1 1 100n 200u 0
op
let ota1_offset_mv = 1000*(v(xcore.sense1)-v(qa))
let ota2_offset_mv = 1000*(v(xcore.sense2)-v(xcore.qb))
print ota1_offset_mv ota2_offset_mv

* ptat mirror
* m1 feeds q1 and m2 feeds the q2 array through r1, so their current ratio adds V_T ln(I_M1/I_M2) to
* V_PTAT, in series with ota1's offset
let m1_current = @m.xcore.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xm1_2.msky130_fd_pr__pfet_01v8_lvt[id]
let m2_current = @m.xcore.xm2_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xm2_2.msky130_fd_pr__pfet_01v8_lvt[id]
let ptat_ratio_error_pct = 100*(m2_current/m1_current - 1)
let mirror_vptat_mv = 1000*v(thermal)*ln(m1_current/m2_current)
print ptat_ratio_error_pct mirror_vptat_mv

* summing node and ramp currents
* each copy is compared with the devices whose gate it shares, and i_tot is the i_p copy less the
* nmos copy of i_c. tfc_mirror's charge and discharge currents are each nominally 2 i_tot.
let ip_copy = abs(@m.xcore.xmp_copy1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xmp_copy2.msky130_fd_pr__pfet_01v8_lvt[id])
let m3_current = abs(@m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
let ic_copy = abs(@m.xcore.xmc_copy.msky130_fd_pr__pfet_01v8_lvt[id])
let ic_diode = abs(@m.xcore.xmc_diode.msky130_fd_pr__nfet_01v8[id])
let ic_sink = abs(@m.xcore.xmc_sink.msky130_fd_pr__nfet_01v8[id])
let ip_copy_error_pct = 100*(2*ip_copy/abs(m1_current + m2_current) - 1)
let ic_copy_error_pct = 100*(ic_copy/m3_current - 1)
let ic_sink_error_pct = 100*(ic_sink/ic_diode - 1)
let itot_ua = 1e6*(ip_copy - ic_sink)
let charge_gain = abs(i(vcharge))/(ip_copy - ic_sink)
let discharge_gain = abs(i(vdischarge))/(ip_copy - ic_sink)
print ip_copy_error_pct ic_copy_error_pct ic_sink_error_pct itot_ua charge_gain discharge_gain

* comparator trip points
* v_cap ramps 60 mv in 20 us through each threshold, so the comparator's delay moves a trip by
* about 0.03 mv. levels are kept in variables, because each analysis replaces the current plot.
set level_low = "$&v(vth)"
let level = v(vth)*5/3
set level_high = "$&level"
let level = v(vdd)/2
set half = "$&level"
let edge = v(vth) - 0.03
set low_start = "$&edge"
let edge = v(vth) + 0.03
set low_stop = "$&edge"
let edge = v(vth)*5/3 - 0.03
set high_start = "$&edge"
let edge = v(vth)*5/3 + 0.03
set high_stop = "$&edge"
alter @vvcap[pwl] = [ 0 $low_start 20u $low_stop 20.1u $high_start 40u $high_stop ]
alter @vvth[pwl] = [ 0 $level_low 20u $level_low 20.1u $level_high 40u $level_high ]
tran 10n 40u 0 20n
meas tran trip_low find v(vcap) when v(phase)=$half cross=1 from=1u to=20u
meas tran trip_high find v(vcap) when v(phase)=$half cross=1 from=21u to=40u
let comparator_offset_low_mv = 1000*(trip_low - $level_low)
let comparator_offset_high_mv = 1000*(trip_high - $level_high)
print comparator_offset_low_mv comparator_offset_high_mv

* amplifier gains
* each loop stays closed with a test voltage in its gate line, so far below the dominant pole
* every amplifier's output over its own input difference is its loaded open-loop gain
alterparam inject_core_v=1
reset
ac lin 1 1m 1m
let ota1_gain_db = db(v(gate_p_ota)/(v(xcore.sense1)-v(qa)))
set ota1_gain = "$&ota1_gain_db"
alterparam inject_core_v=0
alterparam inject_ctat_v=1
reset
ac lin 1 1m 1m
let ota2_gain_db = db(v(gate_c_ota)/(v(xcore.sense2)-v(xcore.qb)))
set ota2_gain = "$&ota2_gain_db"
echo ota1_gain_db = $ota1_gain
echo ota2_gain_db = $ota2_gain
.endc
.end
