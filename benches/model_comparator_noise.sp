tfc comparator and ladder noise at the V_H decision, for the model's jitter estimate
.include blocks.spice
.include settings.spice

vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100
vpd pd 0 0
vpdb pdb 0 {vdd}

* charging phase, so the ladder gives V_H
vphase phase 0 {vdd}
vphaseb phaseb 0 0
xladder vref phase phaseb vth pd pdb vdd 0 tfc_ladder

* v_cap at V_H, the comparator biased as the core gives it
vvcap vcap 0 {vref*5/6} ac 1
iicomp vdd icomp {icomp}
xcomp vcap vth icomp comp_phase comp_phaseb clk_out pd pdb vdd 0 tfc_comp
cload clk_out 0 50f

.control
set num_threads=1
set sqrnoise
option temp = $temperature
* the input pair's drains, named in settings.spice
noise v(xcomp.$cap_side, xcomp.$threshold_side) vvcap dec 10 1e3 1e10
setplot noise1
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
