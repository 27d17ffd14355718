.subckt tfc_mirror itot src snk pd pdb vdd vss

* nmos reference, two composite units
* each unit is a self-cascode: the short wide device on top holds the long rail device near
* saturation, so no cascode bias line is needed and the mirror has no zero-current state
xref1_top itot itot ref_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref1_bottom ref_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref2_top itot itot ref_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xref2_bottom ref_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* discharge sink, four units for 2 x itot
xsink1_top snk itot sink_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsink1_bottom sink_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink2_top snk itot sink_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsink2_bottom sink_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink3_top snk itot sink_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsink3_bottom sink_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink4_top snk itot sink_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsink4_bottom sink_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* half of itot into the pmos reference
xfeed_top gate_p itot feed_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfeed_bottom feed_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pmos reference, lvt for headroom at 1.62 V
xpref_rail pref_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpref_cascode gate_p cascode_p pref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* charge source, four units for 2 x itot
* a true cascode here, because the source sees vdd - v_cap, which moves with the supply
xsource1_rail source_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource1_cascode src cascode_p source_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource2_rail source_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource2_cascode src cascode_p source_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource3_rail source_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource3_cascode src cascode_p source_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource4_rail source_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource4_cascode src cascode_p source_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pmos cascode bias
* the long narrow diode sets the cascode gate low enough to hold every rail device in saturation
xbias_feed_top cascode_p itot bias_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbias_feed_bottom bias_mid itot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_diode cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gate line decoupling
* the steering switches kick both gate lines through the output overlap capacitance at every edge
xdecouple_n vss itot vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdecouple_p vdd gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down clamps, minimum size
xclamp_itot itot pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_gate_p gate_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_cascode_p cascode_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends tfc_mirror
