tfc oscillator loop without the core, fed with the core's I_tot, for C_eff, thresholds and loop delays
.include blocks.spice
.include settings.spice
.param itot=1.8u icomp=2u

vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100

* power-down released at 0.5 us
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_source pd 1k
vpdb pdb_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rpdb pdb_source pdb 1k

* I_tot and the comparator bias at the core's operating point of this case
iitot vdd itot {itot}
iicomp vdd icomp {icomp}

xmirror itot charge discharge pd pdb vdd 0 tfc_mirror
vsense_charge charge charge_in 0
vsense_discharge discharge_in discharge 0
xtiming charge_in discharge_in phase phaseb vcap pd vdd 0 tfc_timing
xladder vref phase phaseb vth pd pdb vdd 0 tfc_ladder
xcomp vcap vth icomp phase phaseb clk_out pd pdb vdd 0 tfc_comp
cload clk_out 0 50f

.control
set num_threads=1
save vcap vth phase vsense_charge#branch vsense_discharge#branch
set case = 1
while $case <= $case_count
  set temperature = $temperatures[$case]
  set supply = $supplies[$case]
  set current = $currents[$case]
  set bias = $biases[$case]
  set change = $changes[$case]
  if $change
    alterparam vdd = $supply
    reset
  end
  alter iitot dc = $current
  alter iicomp dc = $bias
  option temp = $temperature
  set from = $saves[$case]
  set stop = $stops[$case]
  tran 0.2n $stop $from 0.5n
  wrdata ramp$case v(vcap) v(vth) v(phase) i(vsense_charge) i(vsense_discharge)
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
