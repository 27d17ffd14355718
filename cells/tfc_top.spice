.include tfc_core.spice

.subckt tfc_top vdd vss vref pd trim_r1_0 trim_r1_1 trim_r1_2 trim_r1_3 trim_r2_0 trim_r2_1 trim_r2_2 trim_r2_3 clk_out

* start-up, bias and power-down buffer
xstartup vdd vss pd pd_int pd_b gate_p gate_c pbias qa tfc_startup

* core, with both loops closed here
xcore vdd vss pd_int pd_b pbias qa gate_p gate_p gate_c gate_c itot icomp
+ trim_r1_0 trim_r1_1 trim_r1_2 trim_r1_3 trim_r2_0 trim_r2_1 trim_r2_2 trim_r2_3 tfc_core

* oscillator
xmirror itot charge discharge pd_row pdb_row vdd vss tfc_mirror
xtiming charge discharge phase phaseb vcap pd_row vdd vss tfc_timing
xladder vref phase phaseb vth pd_row pdb_row vdd vss tfc_ladder
xcomp vcap vth icomp_row phase phaseb clk_out pd_row pdb_row vdd vss tfc_comp

* estimated wire loads between cells, until a top-level layout exists
* floorplan: lower left corners of tfc_mirror at (0, 0), tfc_timing at (56.3, -7.5) and tfc_comp at (98.4, 9.15) um,
* so that the pins that layout/tfc_layout.py draws on the facing ring edges line up across 3 and 5 um gaps.
* tfc_ladder sits under tfc_comp, tfc_core (taken as 150 x 120 um) left of tfc_mirror and tfc_startup above
* tfc_core. Routes are metal 2 or 3 at minimum width, 0.09 fF/um, and one over 100 um long is a pi section.
cw_vcap vcap vss 0.48f
cw_charge charge vss 0.31f
cw_discharge discharge vss 0.39f
cw_vth vth vss 1.1f
cw_itot itot vss 1.4f
cw_gate_p gate_p vss 2.7f
cw_gate_c gate_c vss 2.7f
cw_pbias pbias vss 2.7f
cw_qa qa vss 2.7f

* phase and phaseb rise 39 and 40 um through the gap between tfc_timing and tfc_comp, then drop to tfc_ladder
cw_phase phase vss 4.4f
cw_phaseb phaseb vss 4.6f

* icomp, 105 um of metal 4 over tfc_mirror and tfc_timing's switches, 0.16 ohm/um
cw_icomp icomp vss 4.7f
rw_icomp icomp icomp_row 17
cw_icomp_row icomp_row vss 4.7f

* pd_int and pd_b, 280 and 260 um of metal 2 (0.9 ohm/um) from tfc_startup down the gap left of tfc_mirror,
* under the row and up each gap to the pins. tfc_timing takes no pd_b.
cw_pd pd_int vss 12.6f
rw_pd pd_int pd_row 250
cw_pd_row pd_row vss 12.6f
cw_pdb pd_b vss 11.7f
rw_pdb pd_b pdb_row 234
cw_pdb_row pdb_row vss 11.7f

.ends tfc_top
