* core with both gate lines opened at a probe, loaded by the mirror and the comparator bias
* each probe is a series voltage source and a shunt current source on the gate side (tian's method)
* the oscillator has no dc operating point, so its capacitor node and threshold are held at mid ramp,
* by piecewise-linear sources that the offsets bench can sweep
.param inject_core_v=0 inject_core_i=0 inject_ctat_v=0 inject_ctat_i=0
.param bit0=0 bit1=0 bit2=0 bit3=1 r2_follows=1

vpd pd_source 0 0
rpd pd_source pd 1k

* trim pins, both trims at one code unless r2_follows is 0, which holds trim_r2 at 0
vtrim0 trim_source0 0 {vdd*bit0}
vtrim1 trim_source1 0 {vdd*bit1}
vtrim2 trim_source2 0 {vdd*bit2}
vtrim3 trim_source3 0 {vdd*bit3}
rtrim_r1_0 trim_source0 trim_r1_0 1k
rtrim_r1_1 trim_source1 trim_r1_1 1k
rtrim_r1_2 trim_source2 trim_r1_2 1k
rtrim_r1_3 trim_source3 trim_r1_3 1k
vtrim_r2_0 trim_r2_source0 0 {vdd*bit0*r2_follows}
vtrim_r2_1 trim_r2_source1 0 {vdd*bit1*r2_follows}
vtrim_r2_2 trim_r2_source2 0 {vdd*bit2*r2_follows}
vtrim_r2_3 trim_r2_source3 0 {vdd*bit3*r2_follows}
rtrim_r2_0 trim_r2_source0 trim_r2_0 1k
rtrim_r2_1 trim_r2_source1 trim_r2_1 1k
rtrim_r2_2 trim_r2_source2 trim_r2_2 1k
rtrim_r2_3 trim_r2_source3 trim_r2_3 1k

* probes
vprobe_core gate_p gate_p_ota dc 0 ac {inject_core_v}
iprobe_core 0 gate_p dc 0 ac {inject_core_i}
vprobe_ctat gate_c gate_c_ota dc 0 ac {inject_ctat_v}
iprobe_ctat 0 gate_c dc 0 ac {inject_ctat_i}

xstartup vdd 0 pd pd_int pd_b gate_p gate_c pbias qa tfc_startup
xcore vdd 0 pd_int pd_b pbias qa gate_p gate_p_ota gate_c gate_c_ota itot icomp
+ trim_r1_0 trim_r1_1 trim_r1_2 trim_r1_3 trim_r2_0 trim_r2_1 trim_r2_2 trim_r2_3 tfc_core
xmirror itot charge discharge pd_int pd_b vdd 0 tfc_mirror
vcharge charge 0 0.8
vdischarge discharge 0 0.8
vvcap vcap 0 pwl(0 0.8)
vvth vth 0 pwl(0 {vref/2})
xcomp vcap vth icomp phase phaseb clk_out pd_int pd_b vdd 0 tfc_comp
cload clk_out 0 50f
