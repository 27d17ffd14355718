tfc core and mirror noise for the model's estimate, as I_osc at the charge and discharge outputs
.include blocks.spice
.include settings.spice

vdd vdd 0 {vdd} ac 1
vpd pd 0 0
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

xstartup vdd 0 pd pd_int pd_b gate_p gate_c pbias qa tfc_startup
xcore vdd 0 pd_int pd_b pbias qa gate_p gate_p gate_c gate_c itot icomp
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high tfc_core
xmirror itot charge discharge pd_int pd_b vdd 0 tfc_mirror
vcharge charge 0 {vref*2/3}
vdischarge discharge 0 {vref*2/3}
vvcap vcap 0 {vref*2/3}
vvth vth 0 {vref/2}
xcomp vcap vth icomp phase phaseb clk_out pd_int pd_b vdd 0 tfc_comp
cload clk_out 0 50f

* I_osc as a voltage of one volt per ampere, the mean of the charge and discharge currents
hcharge half 0 vcharge 0.5
hdischarge osc half vdischarge -0.5

.control
set num_threads=1
set sqrnoise
optran 1 1 1 100n 200u 0
option temp = $temperature
op
echo "i_osc $&v(osc)" > core_noise_op.txt
noise v(osc) vdd dec 10 0.1 1e8 1
* the spectra are in the first noise plot, the totals in the second
setplot noise1
let pnp_flicker = onoise_q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_2.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_3.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_4.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_5.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_6.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_7.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
+ + onoise_q.xcore.xq2_8.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf
let r2_unit = onoise_r.xcore.xr2_base1.rbody_thermal
wrdata core_noise.txt onoise_spectrum pnp_flicker r2_unit
.endc
.end
