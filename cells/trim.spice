.subckt trim tpp tpn trimlo trimhi t0 t1 t2 t3 t4 t5 p1d p1db p2d p2db vdd vss

* bit 0, 1 unit
XCt0_1 tpp tb0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit, 0.5 mV per code against Cs = 1 pF

* bit 1, 2 units
XCt1_1 tpp tb1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt1_2 tpp tb1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* bit 2, 4 units
XCt2_1 tpp tb2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt2_2 tpp tb2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt2_3 tpp tb2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt2_4 tpp tb2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* bit 3, 8 units
XCt3_1 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_2 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_3 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_4 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_5 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_6 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_7 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt3_8 tpp tb3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* bit 4, 16 units
XCt4_1 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_2 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_3 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_4 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_5 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_6 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_7 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_8 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_9 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_10 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_11 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_12 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_13 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_14 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_15 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt4_16 tpp tb4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* bit 5, 32 units
XCt5_1 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ sign bit, -32 codes
XCt5_2 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_3 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_4 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_5 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_6 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_7 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_8 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_9 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_10 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_11 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_12 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_13 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_14 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_15 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_16 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_17 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_18 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_19 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_20 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_21 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_22 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_23 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_24 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_25 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_26 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_27 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_28 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_29 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_30 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_31 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCt5_32 tpp tb5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* dummy on tpn, 63 units with a static bottom plate
XCd_1 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ matches the trim array's 504 fF on tpp so that both top plates load alike
XCd_2 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_3 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_4 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_5 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_6 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_7 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_8 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_9 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_10 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_11 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_12 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_13 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_14 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_15 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_16 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_17 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_18 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_19 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_20 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_21 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_22 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_23 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_24 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_25 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_26 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_27 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_28 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_29 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_30 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_31 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_32 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_33 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_34 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_35 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_36 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_37 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_38 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_39 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_40 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_41 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_42 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_43 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_44 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_45 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_46 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_47 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_48 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_49 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_50 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_51 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_52 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_53 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_54 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_55 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_56 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_57 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_58 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_59 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_60 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_61 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_62 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit
XCd_63 tpn trimlo sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF unit

* bit 0 gating, high on p1d while t0 is set
Xnand0_pa hib0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand2 drives about 85 fF of switch gates in under 1 ns at ss_cold
Xnand0_pb hib0 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand0_na hib0 p1d mid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase input next to the output, it is the late one
Xnand0_nb mid0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv0_p hi0 hib0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as the nand output
Xinv0_n hi0 hib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit0_hi_nmos tb0 hi0 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ ron rule, 1.15 kohm at 0.89 V, ss_cold, far more than 256 fF needs
XSbit0_hi_pmos tb0 hib0 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ trim levels sit where both devices are weakest
XSbit0_lo_nmos tb0 hib0 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ on whenever the bit is not driven high
XSbit0_lo_pmos tb0 hi0 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* bit 1 gating, high on p1d while t1 is set
Xnand1_pa hib1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand1_pb hib1 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand1_na hib1 p1d mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand1_nb mid1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv1_p hi1 hib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv1_n hi1 hib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit1_hi_nmos tb1 hi1 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit1_hi_pmos tb1 hib1 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0
XSbit1_lo_nmos tb1 hib1 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit1_lo_pmos tb1 hi1 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* bit 2 gating, high on p1d while t2 is set
Xnand2_pa hib2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand2_pb hib2 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand2_na hib2 p1d mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand2_nb mid2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv2_p hi2 hib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv2_n hi2 hib2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit2_hi_nmos tb2 hi2 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit2_hi_pmos tb2 hib2 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0
XSbit2_lo_nmos tb2 hib2 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit2_lo_pmos tb2 hi2 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* bit 3 gating, high on p1d while t3 is set
Xnand3_pa hib3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand3_pb hib3 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand3_na hib3 p1d mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand3_nb mid3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv3_p hi3 hib3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv3_n hi3 hib3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit3_hi_nmos tb3 hi3 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit3_hi_pmos tb3 hib3 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0
XSbit3_lo_nmos tb3 hib3 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit3_lo_pmos tb3 hi3 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* bit 4 gating, high on p1d while t4 is set
Xnand4_pa hib4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand4_pb hib4 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand4_na hib4 p1d mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand4_nb mid4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv4_p hi4 hib4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv4_n hi4 hib4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit4_hi_nmos tb4 hi4 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit4_hi_pmos tb4 hib4 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0
XSbit4_lo_nmos tb4 hib4 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit4_lo_pmos tb4 hi4 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* bit 5 gating, high on p2d while t5 is set
Xnand5_pa hib5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand5_pb hib5 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand5_na hib5 p2d mid5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xnand5_nb mid5 t5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv5_p hi5 hib5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
Xinv5_n hi5 hib5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

XSbit5_hi_nmos tb5 hi5 trimhi vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit5_hi_pmos tb5 hib5 trimhi vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0
XSbit5_lo_nmos tb5 hib5 trimlo vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as bit 0
XSbit5_lo_pmos tb5 hi5 trimlo vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as bit 0

* wire loads
Cw_tb0 tb0 vss 3.5f $ metal3 bottom plate of 8 fF (4 %) plus wiring to two switches
Cw_tb1 tb1 vss 4f $ metal3 bottom plate of 16 fF (4 %) plus wiring to two switches
Cw_tb2 tb2 vss 4.5f $ metal3 bottom plate of 32 fF (4 %) plus wiring to two switches
Cw_tb3 tb3 vss 6f $ metal3 bottom plate of 64 fF (4 %) plus wiring to two switches
Cw_tb4 tb4 vss 8f $ metal3 bottom plate of 128 fF (4 %) plus wiring to two switches
Cw_tb5 tb5 vss 13f $ metal3 bottom plate of 256 fF (4 %) plus wiring to two switches
Cw_hi0 hi0 vss 2f $ local wiring to two switch gates
Cw_hib0 hib0 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid0 mid0 vss 0.3f $ shared diffusion inside the nand stack
Cw_hi1 hi1 vss 2f $ local wiring to two switch gates
Cw_hib1 hib1 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid1 mid1 vss 0.3f $ shared diffusion inside the nand stack
Cw_hi2 hi2 vss 2f $ local wiring to two switch gates
Cw_hib2 hib2 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid2 mid2 vss 0.3f $ shared diffusion inside the nand stack
Cw_hi3 hi3 vss 2f $ local wiring to two switch gates
Cw_hib3 hib3 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid3 mid3 vss 0.3f $ shared diffusion inside the nand stack
Cw_hi4 hi4 vss 2f $ local wiring to two switch gates
Cw_hib4 hib4 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid4 mid4 vss 0.3f $ shared diffusion inside the nand stack
Cw_hi5 hi5 vss 2f $ local wiring to two switch gates
Cw_hib5 hib5 vss 2f $ local wiring to two switch gates and the inverter
Cw_mid5 mid5 vss 0.3f $ shared diffusion inside the nand stack
Cw_tpp tpp vss 12f $ top-plate wiring across 63 units
Cw_tpn tpn vss 12f $ top-plate wiring across 63 dummy units
Cw_trimlo trimlo vss 25f $ metal3 bottom plate of the 504 fF dummy (4 %) plus wiring

.ends trim
