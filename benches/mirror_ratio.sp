tfc mirror output ratio into the steering switches, vcap held at V_L and V_H in each phase
.include ../cells/tfc_mirror.spice
.include ../cells/tfc_timing.spice

vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source pdb 1k

* I_tot at 37 C from the core
iitot vdd itot 1.8u

* outputs through ammeters into the timing cell
xmirror itot charge discharge pd pdb vdd 0 tfc_mirror
vsense_charge charge charge_in 0
vsense_discharge discharge_in discharge 0
xtiming charge_in discharge_in phase phaseb vcap pd vdd 0 tfc_timing

* phase held by the bench through the inverters' output resistance, charging for 4 us and then discharging
vphase phase_source 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
rphase phase_source phase 1k
vphaseb phaseb_source 0 pwl(0 0 4u 0 4.002u {vdd})
rphaseb phaseb_source phaseb 1k

* vcap held at V_L, then at V_H, in each phase
.param low={vref/2} high={5*vref/6}
vhold vcap 0 pwl(0 {low} 2u {low} 2.02u {high} 4u {high} 4.02u {low} 6u {low} 6.02u {high})

.control
set num_threads=1
save vsense_charge#branch vsense_discharge#branch
tran 2n 8u 0 10n

meas tran source_low avg i(vsense_charge) from=1.5u to=2u
meas tran source_high avg i(vsense_charge) from=3.5u to=4u
meas tran sink_low avg i(vsense_discharge) from=5.5u to=6u
meas tran sink_high avg i(vsense_discharge) from=7.5u to=8u

let itot = 1.8e-6
let src_ratio_low = source_low / itot
let src_ratio_high = source_high / itot
let snk_ratio_low = sink_low / itot
let snk_ratio_high = sink_high / itot
let worst = abs(src_ratio_low / 2 - 1)
if abs(src_ratio_high / 2 - 1) > worst
  let worst = abs(src_ratio_high / 2 - 1)
end
if abs(snk_ratio_low / 2 - 1) > worst
  let worst = abs(snk_ratio_low / 2 - 1)
end
if abs(snk_ratio_high / 2 - 1) > worst
  let worst = abs(snk_ratio_high / 2 - 1)
end
let ratio_error_pct = worst * 100
print src_ratio_low src_ratio_high snk_ratio_low snk_ratio_high
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
