.subckt sc2 inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss

* sampling capacitors, one 250 fF unit a side
XCs_p1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs2 = 250 fF sets the integrator gain of 0.25 with Ci2
XCs_n1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs2 = 250 fF

* integrating capacitors, 4 x 250 fF a side
XCi_p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, Ci2 = 1 pF, bottom plate on the output
XCi_p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCi_n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit

* top-plate switches
XStop_vcmi_p_nmos tp_p p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in sc1, the pmos carries vcmi at ss
XStop_vcmi_p_pmos tp_p p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.12 kohm at 0.95 V, ss_cold, set by the ron rule rather than the 250 fF load
XStop_vcmi_n_nmos tp_n p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side so that injection is common mode
XStop_vcmi_n_pmos tp_n p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as the p side
XStop_sum_p_nmos tp_p p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized as the vcmi switch
XStop_sum_p_pmos tp_p p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sized as the vcmi switch
XStop_sum_n_nmos tp_n p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side
XStop_sum_n_pmos tp_n p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as the p side

* bottom-plate switches, p side
XSin_p_nmos bp_p p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ x1 spans 0.5 to 1.3 V, worst at 0.89 V, ss_cold
XSin_p_pmos bp_p p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ with the 11 um nmos, 1.15 kohm worst
XSfbp_p_nmos bp_p fbp refp vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ sized for the node's range while it settles
XSfbp_p_pmos bp_p fbpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as the input switch
XSfbn_p_nmos bp_p fbn refn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as the input switch
XSfbn_p_pmos bp_p fbnb refn vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as the input switch

* bottom-plate switches, n side
XSin_n_nmos bp_n p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ same as the p side
XSin_n_pmos bp_n p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ same as the p side
XSfbp_n_nmos bp_n fbp refn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ same as the p side
XSfbp_n_pmos bp_n fbpb refn vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ same as the p side
XSfbn_n_nmos bp_n fbn refp vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ same as the p side
XSfbn_n_pmos bp_n fbnb refp vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ same as the p side

* wire loads
Cw_tp_p tp_p vss 6f $ top-plate wiring of one unit and two switches
Cw_tp_n tp_n vss 6f $ top-plate wiring of one unit and two switches
Cw_bp_p bp_p vss 15f $ metal3 bottom plate of Cs2 (4 % of 250 fF) plus wiring to three switches
Cw_bp_n bp_n vss 15f $ metal3 bottom plate of Cs2 (4 % of 250 fF) plus wiring to three switches
Cw_sump sump vss 6f $ Ci2 top-plate wiring to the switch and the amplifier input
Cw_sumn sumn vss 6f $ Ci2 top-plate wiring to the switch and the amplifier input
Cw_outp outp vss 45f $ metal3 bottom plate of Ci2 (4 % of 1 pF) plus wiring
Cw_outn outn vss 45f $ metal3 bottom plate of Ci2 (4 % of 1 pF) plus wiring

.ends sc2
