tfc comparator delay at the ramp slope, loaded by the tap mux, the switch drivers, the routes and the clock load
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

xmirror itot charge discharge pd pdb vdd 0 tfc_mirror
xtiming charge discharge phase phaseb vcap pd vdd 0 tfc_timing
xladder vref phase phaseb vth pd pdb vdd 0 tfc_ladder
xcomp vcap vth icomp phase phaseb clk_out pd pdb vdd 0 tfc_comp
cload clk_out 0 50f

* routes between the cells, as estimated in tfc_top
cw_vcap vcap 0 0.48f
cw_vth vth 0 1.1f
cw_phase phase 0 4.4f
cw_phaseb phaseb 0 4.6f

.control
set num_threads=1
save vcap vth phase vdd
tran 0.2n 12u 0 0.5n
wrdata decisions.txt v(vcap) v(vth) v(phase)/v(vdd)
.endc
.end
