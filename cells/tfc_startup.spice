.subckt tfc_startup vdd vss pd pd_int pd_b g1 g3 pbias kick

* pd buffer
xbuf1_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuf1_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf2_n pd_int pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf2_p pd_int pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* bias reference
* ptat beta multiplier, so the kick threshold tracks i_p over corners
* four times the ota's composite unit and a quarter of the resistance, so the reference runs at four
* unit currents (about 1.4 ua at tt) and pbias, which carries about 2 pf of ota gates, recovers quickly after start
xref_ptop rpx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xref_pbot pbias pbias rpx vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcopy_ptop cpx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy_pbot nbias pbias cpx vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* wide for weak inversion
xref_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* eight units set the ln 8 drop
xref_wide1 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide2 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide3 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide4 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide5 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide6 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide7 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref_wide8 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrref1 rs rr1 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xrref2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xrref3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xrref4 rr3 ren vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xref_on ren pd_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* reference start-up
* sx pulls pbias down until the reference runs, then the sense device sinks several times the pull-up
* 0.55 um wide because the kit model is invalid at ss for a 0.42/20 pfet
xsu_pull sx pd_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xsu_sense1 sx nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsu_sense2 sx nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsu_kick pbias sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu_off sx pd_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* core current detectors
* each sense device is an eighth of the m1 pair, so it carries i_p/8
* run: one unit current sinks, so run rises above about half of i_p
* the series devices keep run low until pbias has come down and the reference has released sx, so the
* current that the reconnected miller capacitors cause cannot disarm the kick while the bias overshoots
xrun_enable run_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrun_ready run_mid sx run_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrun_sense run g1 run_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrun_ref run nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* live: an eighth of a unit current, so live falls only below about 6 % of i_p
xlive_sense live g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlive_ref live nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xzero_n zero live vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xzero_p zero live vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* kick latch
* armed in power-down or near zero current, disarmed once run rises, and it stays so until one of those
xdisarm_p1 da1 pd_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdisarm_p2 da2 zero da1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdisarm_p3 disarmed armed da2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdisarm_n1 disarmed pd_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdisarm_n2 disarmed zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdisarm_n3 disarmed armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarm_p1 ar1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xarm_p2 armed disarmed ar1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xarm_n1 armed run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarm_n2 armed disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* kick gate, low while kicking
xgate_p1 kick_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_p2 kick_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_n1 kick_b armed gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_n2 gn pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* core kick
* two unit currents into q1's emitter, so ota1 sees q1 above the r1 tap and pulls the gate line down
* itself. the kick never fights ota1, and it needs the bias that ota1 needs.
xkick_top1 kx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkick_bot1 ky pbias kx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkick_top2 kx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkick_bot2 ky pbias kx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkick_switch kick kick_b ky vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down switches
xoff_pbias pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_nbias nbias pd_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_run run pd_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_live live pd_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_g1 g1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff_g3 g3 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire load
cw_pd pd vss 2f
cw_pd_b pd_b vss 2f
cw_pd_int pd_int vss 2f
cw_pbias pbias vss 5f
cw_nbias nbias vss 2f
cw_rpx rpx vss 2f
cw_cpx cpx vss 2f
cw_rs rs vss 2f
cw_rr1 rr1 vss 2f
cw_rr2 rr2 vss 2f
cw_rr3 rr3 vss 2f
cw_ren ren vss 2f
cw_sx sx vss 2f
cw_run run vss 2f
cw_run_top run_top vss 1f
cw_run_mid run_mid vss 1f
cw_live live vss 2f
cw_zero zero vss 2f
cw_da1 da1 vss 1f
cw_da2 da2 vss 1f
cw_disarmed disarmed vss 2f
cw_ar1 ar1 vss 1f
cw_armed armed vss 2f
cw_kick_b kick_b vss 2f
cw_gn gn vss 1f
cw_kx kx vss 1f
cw_ky ky vss 1f
cw_kick kick vss 5f
cw_g1 g1 vss 5f
cw_g3 g3 vss 5f
.ends tfc_startup
