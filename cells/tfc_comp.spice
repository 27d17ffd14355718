.subckt tfc_comp vcap vth ibias phase phaseb clk_out pd pdb vdd vss

* bias input
* long l for mirror accuracy, tail five times the input for 10 uA, wide for headroom at the 0.58 V tap
* the current into decide is three times the pair's gm times the ramp, so the tail sets the delay
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtaila tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtailb tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtailc tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtaild tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtaile tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* lvt and wide, near weak inversion for gm and headroom at the low tap, two units a side for common centroid
* 4 um2 a side, 2.8 mV offset sigma a side. each um2 more on the vcap side adds about 3 fF to the charging
* ramp, and the 40 fF budget on vcap has no room for it
xmin_capa side_cap vcap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmin_capb side_cap vcap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmin_tha side_th vth tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmin_thb side_th vth tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* preamp loads
* l of at least 1 um in every mirror, because channel-length modulation at shorter l moves the offset with vdd
* lvt, so that the pair stays out of triode at the high tap at 1.62 V
* 1/1.5 um, 8.9 mV vt sigma, 1.6 mV at the input for each pair of units
xmdiode_capa side_cap side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode_capb side_cap side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode_tha side_th side_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode_thb side_th side_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output mirrors
* push-pull at a gain of 3, so the branch draws current only while deciding
* pull-up at three times the diode, 1.1 mV at the input
xmout_pa decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmout_pb decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmout_pc decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmout_pd decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmout_pe decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmout_pf decide side_cap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* full copy of the threshold side, 1.6 mV at the input
xmcopya sink_gate side_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcopyb sink_gate side_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* narrow nmos diode in two 0.5/2 um halves, output at three times it
* the halves sit between the copies, three on each side, so the diode is on the copies' centroid
* 3.7 mV vt sigma for the pair of halves, 0.9 mV at the input
xmsink_a sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmsink_b sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* six 0.5/2 um units, 0.5 mV at the input
xmout_na decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmout_nb decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmout_nc decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmout_nd decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmout_ne decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmout_nf decide sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58

* inverters and clock buffer
* minimum sense inverter to keep the decide node light, stages then taper up to the 50 fF clock load
xmsense_n decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsense_p decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmphaseb_n phaseb decide_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmphaseb_p phaseb decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmphase_n phase phaseb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmphase_p phase phaseb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmclock_pre_n clock_b phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmclock_pre_p clock_b phaseb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmclock_n clk_out clock_b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmclock_p clk_out clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down clamps
* minimum size, these only hold static levels
xmpd_bias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpd_cap side_cap pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpd_th side_th pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpd_sink sink_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpd_decide decide pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends tfc_comp
