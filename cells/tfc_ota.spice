.subckt tfc_ota vdd vss inp inn out btail bstage pd pdb cside=30 rlength=20

* tail, self-cascoded
* short top device sets the cascode drop
xtail_top1 tx btail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* four times wider than the top device
xtail_bot1 tail btail tx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_top2 tx btail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail_bot2 tail btail tx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_top3 tx btail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail_bot3 tail btail tx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_top4 tx btail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail_bot4 tail btail tx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* pfet_01v8_lvt matches to 10.9 mV um, so four 20/4 units a side give 0.86 mV sigma between the sides
* weak inversion keeps g_m high against the load and leaves tail headroom
* the pair puts about 0.37 pf on each input, behind the r1 and r2 tap muxes, so both amplifiers
* need larger miller capacitors than the first small pair did
xin_p1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_n1 dm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_p2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_n2 dm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_p3 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_n3 dm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_p4 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xin_n4 dm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load
* nfet_01v8 matches to 3.4 mV um, so two composite units a side give 0.64 mV between the sides,
* and a load g_m of about 0.6 times the pair g_m brings that to about 0.4 mV at the input
* same composite unit as the second stage
xload_dtop1 dm dm lx1 vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xload_dbot1 lx1 dm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xload_otop1 n1 dm lx2 vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xload_obot1 lx2 dm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xload_dtop2 dm dm lx1 vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xload_dbot2 lx1 dm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xload_otop2 n1 dm lx2 vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xload_obot2 lx2 dm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58

* second stage
* six load units balance the six pload units, so n1 rests at the mirror level
xstage_top1 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot1 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xstage_top2 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot2 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xstage_top3 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot3 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xstage_top4 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot4 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xstage_top5 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot5 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xstage_top6 out n1 sx vss sky130_fd_pr__nfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstage_bot6 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 as=0.435 ad=0.435 ps=3.58 pd=3.58
xpload_top1 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot1 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_top2 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot2 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_top3 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot3 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_top4 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot4 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_top5 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot5 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpload_top6 px bstage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpload_bot6 out bstage px vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* compensation
xcc n1 plate sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xrz plate rp vss sky130_fd_pr__res_high_po w=0.35 l={rlength}
* the miller capacitor leaves the output in power-down and its plate is held at vss, so wake-up starts it near zero charge rather than at vdd
xcomp_n rp pdb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcomp_p rp pd out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_plate plate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down levels
xoff_n1 n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_dm dm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_tail tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff_out out pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire load
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_btail btail vss 2f
cw_bstage bstage vss 2f
cw_pd pd vss 2f
cw_pdb pdb vss 2f
cw_tx tx vss 2f
cw_tail tail vss 2f
cw_n1 n1 vss 4f
cw_dm dm vss 2f
cw_lx1 lx1 vss 2f
cw_lx2 lx2 vss 2f
cw_sx sx vss 2f
cw_px px vss 2f
cw_out out vss 5f
cw_plate plate vss 2f
cw_rp rp vss 2f
.ends tfc_ota
