tfc core operating points for the model, one for each temperature and supply of settings.spice
.include blocks.spice
.include settings.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* trim pins at mid code
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

xstartup vdd 0 pd pd_int pd_b gate_p gate_c pbias qa tfc_startup
xcore vdd 0 pd_int pd_b pbias qa gate_p gate_p gate_c gate_c itot_core icomp_core
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high tfc_core
vmeter_itot itot_core itot 0
vmeter_icomp icomp_core icomp 0

* mirror outputs held at mid ramp, comparator as the bias load
xmirror itot charge discharge pd_int pd_b vdd 0 tfc_mirror
vcharge charge 0 {vref*2/3}
vdischarge discharge 0 {vref*2/3}
vvcap vcap 0 {vref*2/3}
vvth vth 0 {vref/2}
xcomp vcap vth icomp phase phaseb clk_out pd_int pd_b vdd 0 tfc_comp
cload clk_out 0 50f

.control
set num_threads=1
* a failed newton solve falls back to a transient operating point, long enough for both loops
optran 1 1 1 100n 200u 0
set case = 1
while $case <= $case_count
  set temperature = $temperatures[$case]
  set supply = $supplies[$case]
  set change = $changes[$case]
  * both sources on vdd are altered in place, which costs less than a reset
  if $change
    alter vdd dc = $supply
    alter vtrim_high dc = $supply
  end
  option temp = $temperature
  op
  let vbe1 = v(qa)
  let delta_vbe = v(qa) - v(xcore.qb)
  let offset1 = v(xcore.sense1) - v(qa)
  let vr1 = v(xcore.sense1) - v(xcore.qb)
  let vr2 = v(xcore.sense2)
  let offset2 = v(xcore.sense2) - v(xcore.qb)
  let i_p = @r.xcore.xr1_base1.rbody[i]
  let i_c = @r.xcore.xr2_base1.rbody[i]
  let i_tot = i(vmeter_itot)
  let i_comp = i(vmeter_icomp)
  let i_kick = @m.xstartup.xkick_switch.msky130_fd_pr__pfet_01v8[id]
  echo "$temperature $&v(vdd) $&vbe1 $&delta_vbe $&offset1 $&vr1 $&vr2 $&offset2 $&i_p $&i_c $&i_tot $&i_comp $&i_kick" >> core.txt
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
