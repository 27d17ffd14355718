tfc internal nodes through a cold wake and a wake after a run
.include ../cells/tfc_top.spice
.include macro.inc

vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0)
rpd pd_source pd 1k

.control
set num_threads=1
* the mirror's reference devices carry i_tot, which needs the schematic's device names (run with --schematic)
save @m.xtop.xmirror.xref1_top.msky130_fd_pr__nfet_01v8[id] @m.xtop.xmirror.xref2_top.msky130_fd_pr__nfet_01v8[id] clk_out xtop.pd_int xtop.gate_p xtop.gate_c xtop.pbias xtop.xstartup.nbias xtop.xstartup.sx xtop.xstartup.armed xtop.xstartup.run xtop.xstartup.live xtop.xstartup.kick_b xtop.qa xtop.xcore.sense1 xtop.xcore.qb xtop.xcore.sense2 xtop.vcap xtop.vth
tran 1n 60u 0 2n
wrdata wake_nodes.txt clk_out xtop.pd_int xtop.gate_p xtop.gate_c xtop.pbias xtop.xstartup.nbias xtop.xstartup.sx xtop.xstartup.armed xtop.xstartup.run xtop.xstartup.live xtop.xstartup.kick_b xtop.qa xtop.xcore.sense1 xtop.xcore.qb xtop.xcore.sense2 xtop.vcap xtop.vth @m.xtop.xmirror.xref1_top.msky130_fd_pr__nfet_01v8[id]+@m.xtop.xmirror.xref2_top.msky130_fd_pr__nfet_01v8[id]
.endc
.end
