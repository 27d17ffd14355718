tfc core operating points from 0 to 70 c at mid trim codes, for the temperature laws of r1 and r2
.include ../cells/tfc_top.spice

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
optran 1 1 1 100n 200u 0
echo "# temp_c r1_ohm r2_ohm i_p_a i_c_a i_tot_a offset1_v" > law.txt
foreach temperature 0 5 10 15 20 25 30 32 35 37 40 42 45 50 55 60 65 70
  option temp = $temperature
  op
  let i_p = @r.xcore.xr1_base1.rbody[i]
  let i_c = @r.xcore.xr2_base1.rbody[i]
  let r1 = (v(xcore.sense1) - v(xcore.qb)) / i_p
  let r2 = v(xcore.sense2) / i_c
  let offset1 = v(xcore.sense1) - v(qa)
  echo "$temperature $&r1 $&r2 $&i_p $&i_c $&i(vmeter_itot) $&offset1" >> law.txt
end
.endc
.end
