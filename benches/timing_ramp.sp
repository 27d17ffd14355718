tfc timing capacitor, extra capacitance on vcap from the ramps against the bare capacitor
.include ../cells/tfc_mirror.spice
.include ../cells/tfc_timing.spice
.include ../cells/tfc_ladder.spice
.include ../cells/tfc_comp.spice

vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100

* power-down released at 1 us
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k
vpdb pdb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpdb pdb_source pdb 1k

* I_tot at 37 C and the comparator bias, as the core gives them
iitot vdd itot 1.8u
iicomp vdd icomp 2u

* phase held by the bench through the inverters' output resistance, charging from 1 us and discharging from 2.5 us
vphase phase_source 0 pwl(0 0 1u 0 1.002u {vdd} 2.5u {vdd} 2.502u 0)
rphase phase_source phase 1k
vphaseb phaseb_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 2.5u 0 2.502u {vdd})
rphaseb phaseb_source phaseb 1k

* mirror outputs through ammeters
xmirror itot charge discharge pd pdb vdd 0 tfc_mirror
vsense_charge charge charge_in 0
vsense_discharge discharge_in discharge 0
xtiming charge_in discharge_in phase phaseb vcap pd vdd 0 tfc_timing

* comparator on vcap, its threshold from the ladder
xladder vref phase phaseb vth pd pdb vdd 0 tfc_ladder
xcomp vcap vth icomp comp_phase comp_phaseb clk_out pd pdb vdd 0 tfc_comp
cload clk_out 0 50f

* route from tfc_timing to the comparator, as estimated in tfc_top
cw_vcap vcap 0 0.48f

* bare capacitor, four units on a 1 V/us ramp
vramp ramp 0 pwl(0 0 1u 0 2u 1)
xbare0 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xbare1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xbare2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xbare3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205

.control
set num_threads=1
save vcap vsense_charge#branch vsense_discharge#branch vramp#branch
tran 1n 4u 0 2n

* ramps between 0.65 and 0.95 V, inside V_L to V_H at every corner
meas tran rise_start when v(vcap)=0.65 rise=1
meas tran rise_end when v(vcap)=0.95 rise=1
meas tran charge_current avg i(vsense_charge) from=rise_start to=rise_end
meas tran fall_start when v(vcap)=0.95 fall=1
meas tran fall_end when v(vcap)=0.65 fall=1
meas tran discharge_current avg i(vsense_discharge) from=fall_start to=fall_end
meas tran bare_current avg i(vramp) from=1.2u to=1.8u

let c_charge = charge_current * (rise_end - rise_start) / 0.3
let c_discharge = discharge_current * (fall_end - fall_start) / 0.3
let c_bare = -bare_current / 1e6
let extra_charge = (c_charge - c_bare) * 1e15
let extra_discharge = (c_discharge - c_bare) * 1e15
let extra_worst = extra_charge
if extra_discharge > extra_charge
  let extra_worst = extra_discharge
end
let ct = c_bare * 1e12
let slope = 0.3 / (rise_end - rise_start) * 1e-6
echo "c_t_pf = $&ct"
echo "slope_v_per_us = $&slope"
echo "extra_charge_ff = $&extra_charge"
echo "extra_discharge_ff = $&extra_discharge"
echo "extra_ff = $&extra_worst"
.endc
.end
