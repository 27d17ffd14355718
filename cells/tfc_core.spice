.subckt tfc_core vdd vss pd pdb pbias qa g1 g1o g3 g3o itot icomp t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3

* pnp array, q1 in the centre of a 3 x 3 array and the eight q2 units around it
xq1 vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40

* ptat mirror
* lvt unit keeps the gate line near vdd - 0.75 v, 4/4 um for matching and output resistance
xm1_1 qa g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_2 qa g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_1 r1t15 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_2 r1t15 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* r1 string
* the fixed part is two r2 units in series, so it follows r2's temperature law and corner
xr1_base1 r1b1 qb vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr1_base2 r1b2 r1b1 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
* one step pair in the fixed part brings k back to 21.5 and the clock into the middle of its range
xr1_base3_1 r1t0 r1b2 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_base3_2 r1t0 r1b2 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
* a 2 % step is two short units in parallel (279 ohm at tt). on r2's law it would take eight
* 8.6 um units in parallel, and the short heads cost at most about 0.2 c at 0 and 70 c after the fit
xr1_step1_1 r1t1 r1t0 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step1_2 r1t1 r1t0 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step2_1 r1t2 r1t1 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step2_2 r1t2 r1t1 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step3_1 r1t3 r1t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step3_2 r1t3 r1t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step4_1 r1t4 r1t3 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step4_2 r1t4 r1t3 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step5_1 r1t5 r1t4 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step5_2 r1t5 r1t4 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step6_1 r1t6 r1t5 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step6_2 r1t6 r1t5 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step7_1 r1t7 r1t6 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step7_2 r1t7 r1t6 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step8_1 r1t8 r1t7 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step8_2 r1t8 r1t7 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step9_1 r1t9 r1t8 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step9_2 r1t9 r1t8 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step10_1 r1t10 r1t9 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step10_2 r1t10 r1t9 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step11_1 r1t11 r1t10 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step11_2 r1t11 r1t10 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step12_1 r1t12 r1t11 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step12_2 r1t12 r1t11 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step13_1 r1t13 r1t12 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step13_2 r1t13 r1t12 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step14_1 r1t14 r1t13 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step14_2 r1t14 r1t13 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step15_1 r1t15 r1t14 vss sky130_fd_pr__res_high_po w=1.41 l=1.21
xr1_step15_2 r1t15 r1t14 vss sky130_fd_pr__res_high_po w=1.41 l=1.21

* r2 string
* 5.7 kohm units, 50 of them at code 8 for about 285 kohm, so one unit is a 2 % step
xr2_base1 r2b1 vss vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base2 r2b2 r2b1 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base3 r2b3 r2b2 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base4 r2b4 r2b3 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base5 r2b5 r2b4 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base6 r2b6 r2b5 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base7 r2b7 r2b6 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base8 r2b8 r2b7 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base9 r2b9 r2b8 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base10 r2b10 r2b9 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base11 r2b11 r2b10 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base12 r2b12 r2b11 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base13 r2b13 r2b12 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base14 r2b14 r2b13 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base15 r2b15 r2b14 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base16 r2b16 r2b15 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base17 r2b17 r2b16 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base18 r2b18 r2b17 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base19 r2b19 r2b18 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base20 r2b20 r2b19 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base21 r2b21 r2b20 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base22 r2b22 r2b21 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base23 r2b23 r2b22 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base24 r2b24 r2b23 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base25 r2b25 r2b24 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base26 r2b26 r2b25 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base27 r2b27 r2b26 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base28 r2b28 r2b27 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base29 r2b29 r2b28 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base30 r2b30 r2b29 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base31 r2b31 r2b30 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base32 r2b32 r2b31 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base33 r2b33 r2b32 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base34 r2b34 r2b33 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base35 r2b35 r2b34 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base36 r2b36 r2b35 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base37 r2b37 r2b36 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base38 r2b38 r2b37 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base39 r2b39 r2b38 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base40 r2b40 r2b39 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base41 r2b41 r2b40 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_base42 r2t0 r2b41 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step1 r2t1 r2t0 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step2 r2t2 r2t1 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step3 r2t3 r2t2 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step4 r2t4 r2t3 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step5 r2t5 r2t4 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step6 r2t6 r2t5 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step7 r2t7 r2t6 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step8 r2t8 r2t7 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step9 r2t9 r2t8 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step10 r2t10 r2t9 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step11 r2t11 r2t10 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step12 r2t12 r2t11 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step13 r2t13 r2t12 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step14 r2t14 r2t13 vss sky130_fd_pr__res_high_po w=1.41 l=23.7
xr2_step15 r2t15 r2t14 vss sky130_fd_pr__res_high_po w=1.41 l=23.7

* trim decode
* minimum size, static levels
xinv_t1_0_n t1_0_b t1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t1_0_p t1_0_b t1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t1_1_n t1_1_b t1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t1_1_p t1_1_b t1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t1_3_n t1_3_b t1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t1_3_p t1_3_b t1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_0_n t2_0_b t2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_0_p t2_0_b t2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_1_n t2_1_b t2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_1_p t2_1_b t2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_2_n t2_2_b t2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_2_p t2_2_b t2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_3_n t2_3_b t2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv_t2_3_p t2_3_b t2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim pair limit
* trim_r1 of 12 or more with trim_r2 of 3 or less takes K so near V_BE/V_PTAT at 0 C that an
* OTA1 offset can stop the clock, so bit 2 of trim_r1 is cleared there and the pair decodes
* as trim_r1 - 4
xlim_nand3_n1 lim_b t1_3 lim_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand3_n2 lim_m1 t2_3_b lim_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand3_n3 lim_m2 t2_2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand3_p1 lim_b t1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand3_p2 lim_b t2_3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand3_p3 lim_b t2_2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand2_n1 t1_2c_b t1_2 lim_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand2_n2 lim_m3 lim_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand2_p1 t1_2c_b t1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_nand2_p2 t1_2c_b lim_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_inv_n t1_2c t1_2c_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlim_inv_p t1_2c t1_2c_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* r1 sense tap mux
* four levels of gates in series sit near 0.75 v, where both devices are weak at slow_cold, and
* drive the ota input pair, so the gates are four times minimum to keep that pole near 1 mhz
xs1sw1_0_ln r1t0 t1_0_b s1m1_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_0_lp r1t0 t1_0 s1m1_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_0_hn r1t1 t1_0 s1m1_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_0_hp r1t1 t1_0_b s1m1_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_1_ln r1t2 t1_0_b s1m1_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_1_lp r1t2 t1_0 s1m1_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_1_hn r1t3 t1_0 s1m1_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_1_hp r1t3 t1_0_b s1m1_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_2_ln r1t4 t1_0_b s1m1_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_2_lp r1t4 t1_0 s1m1_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_2_hn r1t5 t1_0 s1m1_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_2_hp r1t5 t1_0_b s1m1_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_3_ln r1t6 t1_0_b s1m1_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_3_lp r1t6 t1_0 s1m1_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_3_hn r1t7 t1_0 s1m1_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_3_hp r1t7 t1_0_b s1m1_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_4_ln r1t8 t1_0_b s1m1_4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_4_lp r1t8 t1_0 s1m1_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_4_hn r1t9 t1_0 s1m1_4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_4_hp r1t9 t1_0_b s1m1_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_5_ln r1t10 t1_0_b s1m1_5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_5_lp r1t10 t1_0 s1m1_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_5_hn r1t11 t1_0 s1m1_5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_5_hp r1t11 t1_0_b s1m1_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_6_ln r1t12 t1_0_b s1m1_6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_6_lp r1t12 t1_0 s1m1_6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_6_hn r1t13 t1_0 s1m1_6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_6_hp r1t13 t1_0_b s1m1_6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_7_ln r1t14 t1_0_b s1m1_7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_7_lp r1t14 t1_0 s1m1_7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_7_hn r1t15 t1_0 s1m1_7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw1_7_hp r1t15 t1_0_b s1m1_7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_0_ln s1m1_0 t1_1_b s1m2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_0_lp s1m1_0 t1_1 s1m2_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_0_hn s1m1_1 t1_1 s1m2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_0_hp s1m1_1 t1_1_b s1m2_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_1_ln s1m1_2 t1_1_b s1m2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_1_lp s1m1_2 t1_1 s1m2_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_1_hn s1m1_3 t1_1 s1m2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_1_hp s1m1_3 t1_1_b s1m2_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_2_ln s1m1_4 t1_1_b s1m2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_2_lp s1m1_4 t1_1 s1m2_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_2_hn s1m1_5 t1_1 s1m2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_2_hp s1m1_5 t1_1_b s1m2_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_3_ln s1m1_6 t1_1_b s1m2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_3_lp s1m1_6 t1_1 s1m2_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_3_hn s1m1_7 t1_1 s1m2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw2_3_hp s1m1_7 t1_1_b s1m2_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_0_ln s1m2_0 t1_2c_b s1m3_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_0_lp s1m2_0 t1_2c s1m3_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_0_hn s1m2_1 t1_2c s1m3_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_0_hp s1m2_1 t1_2c_b s1m3_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_1_ln s1m2_2 t1_2c_b s1m3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_1_lp s1m2_2 t1_2c s1m3_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_1_hn s1m2_3 t1_2c s1m3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw3_1_hp s1m2_3 t1_2c_b s1m3_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw4_0_ln s1m3_0 t1_3_b sense1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw4_0_lp s1m3_0 t1_3 sense1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw4_0_hn s1m3_1 t1_3 sense1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs1sw4_0_hp s1m3_1 t1_3_b sense1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* r2 sense tap mux
* four levels of gates in series sit near 0.75 v, where both devices are weak at slow_cold, and
* drive the ota input pair, so the gates are four times minimum to keep that pole near 1 mhz
xs2sw1_0_ln r2t0 t2_0_b s2m1_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_0_lp r2t0 t2_0 s2m1_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_0_hn r2t1 t2_0 s2m1_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_0_hp r2t1 t2_0_b s2m1_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_1_ln r2t2 t2_0_b s2m1_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_1_lp r2t2 t2_0 s2m1_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_1_hn r2t3 t2_0 s2m1_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_1_hp r2t3 t2_0_b s2m1_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_2_ln r2t4 t2_0_b s2m1_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_2_lp r2t4 t2_0 s2m1_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_2_hn r2t5 t2_0 s2m1_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_2_hp r2t5 t2_0_b s2m1_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_3_ln r2t6 t2_0_b s2m1_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_3_lp r2t6 t2_0 s2m1_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_3_hn r2t7 t2_0 s2m1_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_3_hp r2t7 t2_0_b s2m1_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_4_ln r2t8 t2_0_b s2m1_4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_4_lp r2t8 t2_0 s2m1_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_4_hn r2t9 t2_0 s2m1_4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_4_hp r2t9 t2_0_b s2m1_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_5_ln r2t10 t2_0_b s2m1_5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_5_lp r2t10 t2_0 s2m1_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_5_hn r2t11 t2_0 s2m1_5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_5_hp r2t11 t2_0_b s2m1_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_6_ln r2t12 t2_0_b s2m1_6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_6_lp r2t12 t2_0 s2m1_6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_6_hn r2t13 t2_0 s2m1_6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_6_hp r2t13 t2_0_b s2m1_6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_7_ln r2t14 t2_0_b s2m1_7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_7_lp r2t14 t2_0 s2m1_7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_7_hn r2t15 t2_0 s2m1_7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw1_7_hp r2t15 t2_0_b s2m1_7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_0_ln s2m1_0 t2_1_b s2m2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_0_lp s2m1_0 t2_1 s2m2_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_0_hn s2m1_1 t2_1 s2m2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_0_hp s2m1_1 t2_1_b s2m2_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_1_ln s2m1_2 t2_1_b s2m2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_1_lp s2m1_2 t2_1 s2m2_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_1_hn s2m1_3 t2_1 s2m2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_1_hp s2m1_3 t2_1_b s2m2_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_2_ln s2m1_4 t2_1_b s2m2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_2_lp s2m1_4 t2_1 s2m2_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_2_hn s2m1_5 t2_1 s2m2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_2_hp s2m1_5 t2_1_b s2m2_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_3_ln s2m1_6 t2_1_b s2m2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_3_lp s2m1_6 t2_1 s2m2_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_3_hn s2m1_7 t2_1 s2m2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw2_3_hp s2m1_7 t2_1_b s2m2_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_0_ln s2m2_0 t2_2_b s2m3_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_0_lp s2m2_0 t2_2 s2m3_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_0_hn s2m2_1 t2_2 s2m3_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_0_hp s2m2_1 t2_2_b s2m3_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_1_ln s2m2_2 t2_2_b s2m3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_1_lp s2m2_2 t2_2 s2m3_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_1_hn s2m2_3 t2_2 s2m3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw3_1_hp s2m2_3 t2_2_b s2m3_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw4_0_ln s2m3_0 t2_3_b sense2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw4_0_lp s2m3_0 t2_3 sense2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw4_0_hn s2m3_1 t2_3 sense2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xs2sw4_0_hp s2m3_1 t2_3_b sense2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* q1 replica of the r1 tap path
* sense1 carries the positive feedback of the core and qa the negative. the tap mux's on-resistance
* with ota1's pair capacitance put a pole on sense1 alone, above which the net feedback turned
* positive and the core loop rang near 2 mhz at slow_cold. four always-on gates of the mux's size
* give qa the same pole, so both inputs roll off together.
xq1rep1_n qa vdd q1rep1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep1_p qa vss q1rep1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep2_n q1rep1 vdd q1rep2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep2_p q1rep1 vss q1rep2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep3_n q1rep2 vdd q1rep3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep3_p q1rep2 vss q1rep3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep4_n q1rep3 vdd qa_sense vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xq1rep4_p q1rep3 vss qa_sense vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* error amplifiers
* ota2 gets the larger capacitor, because the ctat loop has up to eighteen times the core loop's gain.
* ota1's nulling resistor is short, because above its zero the amplifier's gain levels off at about
* g_m1 r_z and held the core loop near unity up to the mux pole
xota1 vdd vss sense1 qa_sense g1o pbias pbias pd pdb tfc_ota cside=35 rlength=5
xota2 vdd vss sense2 qb g3o pbias pbias pd pdb tfc_ota cside=70 rlength=70

* ctat branch
* narrow and long to cut the loop gain of the ctat loop
xm3 r2t15 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* summing node
* two m1 units copy i_p, the m3 unit and an nmos 1:1 mirror copy i_c
xmp_copy1 itot g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp_copy2 itot g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmc_copy nc g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_diode nc nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmc_sink itot nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoff_nc nc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* comparator bias
* one m1 unit, i_p/2
xmp_half icomp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire load
cw_qa qa vss 2f
cw_qb qb vss 2f
cw_g1 g1 vss 10f
cw_g1o g1o vss 5f
cw_g3 g3 vss 8f
cw_g3o g3o vss 5f
cw_itot itot vss 5f
cw_icomp icomp vss 5f
cw_nc nc vss 2f
cw_sense1 sense1 vss 2f
cw_qa_sense qa_sense vss 2f
cw_sense2 sense2 vss 2f
cw_r1b1 r1b1 vss 2f
cw_r1b2 r1b2 vss 2f
cw_r1t0 r1t0 vss 2f
cw_r1t1 r1t1 vss 2f
cw_r1t2 r1t2 vss 2f
cw_r1t3 r1t3 vss 2f
cw_r1t4 r1t4 vss 2f
cw_r1t5 r1t5 vss 2f
cw_r1t6 r1t6 vss 2f
cw_r1t7 r1t7 vss 2f
cw_r1t8 r1t8 vss 2f
cw_r1t9 r1t9 vss 2f
cw_r1t10 r1t10 vss 2f
cw_r1t11 r1t11 vss 2f
cw_r1t12 r1t12 vss 2f
cw_r1t13 r1t13 vss 2f
cw_r1t14 r1t14 vss 2f
cw_r1t15 r1t15 vss 2f
cw_r2b1 r2b1 vss 2f
cw_r2b2 r2b2 vss 2f
cw_r2b3 r2b3 vss 2f
cw_r2b4 r2b4 vss 2f
cw_r2b5 r2b5 vss 2f
cw_r2b6 r2b6 vss 2f
cw_r2b7 r2b7 vss 2f
cw_r2b8 r2b8 vss 2f
cw_r2b9 r2b9 vss 2f
cw_r2b10 r2b10 vss 2f
cw_r2b11 r2b11 vss 2f
cw_r2b12 r2b12 vss 2f
cw_r2b13 r2b13 vss 2f
cw_r2b14 r2b14 vss 2f
cw_r2b15 r2b15 vss 2f
cw_r2b16 r2b16 vss 2f
cw_r2b17 r2b17 vss 2f
cw_r2b18 r2b18 vss 2f
cw_r2b19 r2b19 vss 2f
cw_r2b20 r2b20 vss 2f
cw_r2b21 r2b21 vss 2f
cw_r2b22 r2b22 vss 2f
cw_r2b23 r2b23 vss 2f
cw_r2b24 r2b24 vss 2f
cw_r2b25 r2b25 vss 2f
cw_r2b26 r2b26 vss 2f
cw_r2b27 r2b27 vss 2f
cw_r2b28 r2b28 vss 2f
cw_r2b29 r2b29 vss 2f
cw_r2b30 r2b30 vss 2f
cw_r2b31 r2b31 vss 2f
cw_r2b32 r2b32 vss 2f
cw_r2b33 r2b33 vss 2f
cw_r2b34 r2b34 vss 2f
cw_r2b35 r2b35 vss 2f
cw_r2b36 r2b36 vss 2f
cw_r2b37 r2b37 vss 2f
cw_r2b38 r2b38 vss 2f
cw_r2b39 r2b39 vss 2f
cw_r2b40 r2b40 vss 2f
cw_r2b41 r2b41 vss 2f
cw_r2t0 r2t0 vss 2f
cw_r2t1 r2t1 vss 2f
cw_r2t2 r2t2 vss 2f
cw_r2t3 r2t3 vss 2f
cw_r2t4 r2t4 vss 2f
cw_r2t5 r2t5 vss 2f
cw_r2t6 r2t6 vss 2f
cw_r2t7 r2t7 vss 2f
cw_r2t8 r2t8 vss 2f
cw_r2t9 r2t9 vss 2f
cw_r2t10 r2t10 vss 2f
cw_r2t11 r2t11 vss 2f
cw_r2t12 r2t12 vss 2f
cw_r2t13 r2t13 vss 2f
cw_r2t14 r2t14 vss 2f
cw_r2t15 r2t15 vss 2f
cw_t1_0_b t1_0_b vss 2f
cw_t1_1_b t1_1_b vss 2f
cw_t1_2c_b t1_2c_b vss 2f
cw_t1_2c t1_2c vss 2f
cw_lim_b lim_b vss 1f
cw_t1_3_b t1_3_b vss 2f
cw_t2_0_b t2_0_b vss 2f
cw_t2_1_b t2_1_b vss 2f
cw_t2_2_b t2_2_b vss 2f
cw_t2_3_b t2_3_b vss 2f
cw_t1_0 t1_0 vss 2f
cw_t1_1 t1_1 vss 2f
cw_t1_2 t1_2 vss 2f
cw_t1_3 t1_3 vss 2f
cw_t2_0 t2_0 vss 2f
cw_t2_1 t2_1 vss 2f
cw_t2_2 t2_2 vss 2f
cw_t2_3 t2_3 vss 2f
cw_s1m1_0 s1m1_0 vss 2f
cw_s1m1_1 s1m1_1 vss 2f
cw_s1m1_2 s1m1_2 vss 2f
cw_s1m1_3 s1m1_3 vss 2f
cw_s1m1_4 s1m1_4 vss 2f
cw_s1m1_5 s1m1_5 vss 2f
cw_s1m1_6 s1m1_6 vss 2f
cw_s1m1_7 s1m1_7 vss 2f
cw_s1m2_0 s1m2_0 vss 2f
cw_s1m2_1 s1m2_1 vss 2f
cw_s1m2_2 s1m2_2 vss 2f
cw_s1m2_3 s1m2_3 vss 2f
cw_s1m3_0 s1m3_0 vss 2f
cw_s1m3_1 s1m3_1 vss 2f
cw_s2m1_0 s2m1_0 vss 2f
cw_s2m1_1 s2m1_1 vss 2f
cw_s2m1_2 s2m1_2 vss 2f
cw_s2m1_3 s2m1_3 vss 2f
cw_s2m1_4 s2m1_4 vss 2f
cw_s2m1_5 s2m1_5 vss 2f
cw_s2m1_6 s2m1_6 vss 2f
cw_s2m1_7 s2m1_7 vss 2f
cw_s2m2_0 s2m2_0 vss 2f
cw_s2m2_1 s2m2_1 vss 2f
cw_s2m2_2 s2m2_2 vss 2f
cw_s2m2_3 s2m2_3 vss 2f
cw_s2m3_0 s2m3_0 vss 2f
cw_s2m3_1 s2m3_1 vss 2f
cw_pbias pbias vss 2f
cw_pd pd vss 2f
cw_pdb pdb vss 2f
.ends tfc_core
