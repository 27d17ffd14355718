.subckt tfc_timing src snk phase phaseb vcap pd vdd vss

* timing capacitor, four square units under the capm width limit
* 16.205 um plus the kit's 0.15 um edge term gives 535 ff a unit
xcap0 vcap vss sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xcap1 vcap vss sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xcap2 vcap vss sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205
xcap3 vcap vss sky130_fd_pr__cap_mim_m3_1 w=16.205 l=16.205

* switch drivers
* nand and nor latches make each steering pair close its new path before it opens the old one.
* with plain complementary gates both switches of a pair are half off at the crossing, and the
* charge pulled from src or snk there returns through vcap as a vdd-dependent step.
xdischarge_on_pa discharge_on phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_on_pb discharge_on discharge_idle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_on_na discharge_on phase discharge_on_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_on_nb discharge_on_mid discharge_idle_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_idle_on_pa discharge_idle_on phaseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_idle_on_pb discharge_idle_on discharge_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_idle_on_na discharge_idle_on phaseb discharge_idle_on_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_idle_on_nb discharge_idle_on_mid discharge_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_on_b_pa charge_on_b_mid phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_on_b_pb charge_on_b charge_idle_on_b charge_on_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_on_b_na charge_on_b phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_on_b_nb charge_on_b charge_idle_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_idle_on_b_pa charge_idle_on_b_mid phaseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_idle_on_b_pb charge_idle_on_b charge_on_b charge_idle_on_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_idle_on_b_na charge_idle_on_b phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_idle_on_b_nb charge_idle_on_b charge_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* steering switches
* minimum size to keep the load on vcap small, lvt so the charge switch conducts at v_l
xcharge vcap charge_on_b src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcharge_idle dump charge_idle_on_b src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge vcap discharge_on snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdischarge_idle dump discharge_idle_on snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dump node
* the diode holds the idle current near mid ramp and ties that level to vss rather than vdd,
* so the charge left on src and snk at a switch barely moves with vdd. the pmos feeds the idle
* sink during charge and must stay above 2 x itot at 70 c and 1.62 v.
xdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump_supply dump phaseb supply_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdump_enable supply_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down clamps
* long l on the vcap and src clamps for low leakage
xclamp_vcap vcap pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_src src pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_dump dump pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends tfc_timing
