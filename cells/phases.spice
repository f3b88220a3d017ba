.subckt phases clk v vb cal p1 p1b p1d p1db p2 p2b p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss
* clock input
Xclk_in_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clk load near 3 fF
Xclk_in_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges
Xclk_buf_n clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one nand input
Xclk_buf_p clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges

* non-overlap latch
Xphase1_nand_na phase1_b clk_buf phase1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the inverter width
Xphase1_nand_nb phase1_stack feedback2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the inverter width
Xphase1_nand_pa phase1_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
Xphase1_nand_pb phase1_b feedback2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
Xphase2_nand_na phase2_b clk_b phase2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the inverter width
Xphase2_nand_nb phase2_stack feedback1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the inverter width
Xphase2_nand_pa phase2_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
Xphase2_nand_pb phase2_b feedback1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
Xphase1_inv_n phase1 phase1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two predrivers and the delay resistor
Xphase1_inv_p phase1 phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges
Xphase2_inv_n phase2 phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two predrivers and the delay resistor
Xphase2_inv_p phase2 phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges

* delayed phases
Xdelay1_res phase1 delay1_ramp vss sky130_fd_pr__res_high_po w=0.35 l=22 $ sets the 1 ns from p1 to p1d, poly spreads far less than gate delay
Xdelay1_cap vss delay1_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 fF of gate, in inversion over most of the falling ramp
Xdelay1_det_n phase1d_b delay1_ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt detector, its trip point moves against the rc spread over corners
Xdelay1_det_p phase1d_b delay1_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt minimum length, sized with the nmos for the trip point
Xdelay2_res phase2 delay2_ramp vss sky130_fd_pr__res_high_po w=0.35 l=22 $ sets the 1 ns from p2 to p2d
Xdelay2_cap vss delay2_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 fF of gate, in inversion over most of the falling ramp
Xdelay2_det_n phase2d_b delay2_ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt detector, its trip point moves against the rc spread over corners
Xdelay2_det_p phase2d_b delay2_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt minimum length, sized with the nmos for the trip point
Xphase1d_inv_n phase1d phase1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xphase1d_inv_p phase1d phase1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges
Xphase2d_inv_n phase2d phase2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xphase2d_inv_p phase2d phase2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges

* feedback delays
* the feedback taps the delayed phase ahead of its line driver, which leaves this resistor's
* delay less one driver delay (1.2 ns or more) between p1d falling and p2 rising
Xfeedback1_res phase1d feedback1_ramp vss sky130_fd_pr__res_high_po w=0.35 l=29 $ sets the rest of the 2 to 3 ns gap after p1d falls
Xfeedback1_cap vss feedback1_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 fF of gate, in inversion over most of the falling ramp
Xfeedback1_det_n feedback1_b feedback1_ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt detector, its trip point moves against the rc spread over corners
Xfeedback1_det_p feedback1_b feedback1_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt minimum length, sized with the nmos for the trip point
Xfeedback2_res phase2d feedback2_ramp vss sky130_fd_pr__res_high_po w=0.35 l=29 $ sets the rest of the 2 to 3 ns gap after p2d falls
Xfeedback2_cap vss feedback2_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 fF of gate, in inversion over most of the falling ramp
Xfeedback2_det_n feedback2_b feedback2_ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt detector, its trip point moves against the rc spread over corners
Xfeedback2_det_p feedback2_b feedback2_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt minimum length, sized with the nmos for the trip point

* cal level
Xcal_in_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
Xcal_in_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
Xcal_buf_n cal_buf cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
Xcal_buf_p cal_buf cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* gated controls
Xs1_gate_na s1_gate phase1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches the phase1d inverter delay
Xs1_gate_nb s1_gate cal_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xs1_gate_pa s1_stack phase1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xs1_gate_pb s1_gate cal_buf s1_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xz1_gate_na z1_gate phase1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches the phase1d inverter delay
Xz1_gate_nb z1_gate cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xz1_gate_pa z1_stack phase1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xz1_gate_pb z1_gate cal_b z1_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xfbp_gate_na fbp_gate phase2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches the phase2d inverter delay
Xfbp_gate_nb fbp_gate vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xfbp_gate_pa fbp_stack phase2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xfbp_gate_pb fbp_gate vb fbp_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xfbn_gate_na fbn_gate phase2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches the phase2d inverter delay
Xfbn_gate_nb fbn_gate v vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xfbn_gate_pa fbn_stack phase2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width
Xfbn_gate_pb fbn_gate v fbn_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up at twice the inverter width

* line drivers
Xp1_pre_n p1_pre phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 15% under the complement predriver to offset the skew stage
Xp1_pre_p p1_pre phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ same ratio
Xp1_out_n p1 p1_pre vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 400 fF line in under 0.5 ns at tt
Xp1_out_p p1 p1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 3x the nmos for matched edges
Xp1b_skew_n p1b_skew phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xp1b_skew_p p1b_skew phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xp1b_pre_n p1b_pre p1b_skew vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about 6 into the output stage
Xp1b_pre_p p1b_pre p1b_skew vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched edges
Xp1b_out_n p1b p1b_pre vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 400 fF line in under 0.5 ns at tt
Xp1b_out_p p1b p1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 3x the nmos for matched edges
Xp2_pre_n p2_pre phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 15% under the complement predriver to offset the skew stage
Xp2_pre_p p2_pre phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ same ratio
Xp2_out_n p2 p2_pre vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 400 fF line in under 0.5 ns at tt
Xp2_out_p p2 p2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 3x the nmos for matched edges
Xp2b_skew_n p2b_skew phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xp2b_skew_p p2b_skew phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xp2b_pre_n p2b_pre p2b_skew vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about 6 into the output stage
Xp2b_pre_p p2b_pre p2b_skew vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched edges
Xp2b_out_n p2b p2b_pre vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 400 fF line in under 0.5 ns at tt
Xp2b_out_p p2b p2b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 3x the nmos for matched edges
Xp1d_pre_n p1d_pre phase1d vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 15% under the complement predriver to offset the skew stage
Xp1d_pre_p p1d_pre phase1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ same ratio
Xp1d_out_n p1d p1d_pre vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 300 fF line in under 0.5 ns at tt
Xp1d_out_p p1d p1d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 3x the nmos for matched edges
Xp1db_skew_n p1db_skew phase1d vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xp1db_skew_p p1db_skew phase1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xp1db_pre_n p1db_pre p1db_skew vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of about 6 into the output stage
Xp1db_pre_p p1db_pre p1db_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ matched edges
Xp1db_out_n p1db p1db_pre vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 300 fF line in under 0.5 ns at tt
Xp1db_out_p p1db p1db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 3x the nmos for matched edges
Xp2d_pre_n p2d_pre phase2d vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 15% under the complement predriver to offset the skew stage
Xp2d_pre_p p2d_pre phase2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ same ratio
Xp2d_out_n p2d p2d_pre vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 300 fF line in under 0.5 ns at tt
Xp2d_out_p p2d p2d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 3x the nmos for matched edges
Xp2db_skew_n p2db_skew phase2d vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xp2db_skew_p p2db_skew phase2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xp2db_pre_n p2db_pre p2db_skew vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of about 6 into the output stage
Xp2db_pre_p p2db_pre p2db_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ matched edges
Xp2db_out_n p2db p2db_pre vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 300 fF line in under 0.5 ns at tt
Xp2db_out_p p2db p2db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 3x the nmos for matched edges
Xs1_pre_n s1_pre s1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 15% under the complement predriver to offset the skew stage
Xs1_pre_p s1_pre s1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ same ratio
Xs1_out_n s1 s1_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xs1_out_p s1 s1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xs1b_skew_n s1b_skew s1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xs1b_skew_p s1b_skew s1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xs1b_pre_n s1b_pre s1b_skew vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout of about 6 into the output stage
Xs1b_pre_p s1b_pre s1b_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xs1b_out_n s1b s1b_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xs1b_out_p s1b s1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xz1_pre_n z1_pre z1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 15% under the complement predriver to offset the skew stage
Xz1_pre_p z1_pre z1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ same ratio
Xz1_out_n z1 z1_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xz1_out_p z1 z1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xz1b_skew_n z1b_skew z1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xz1b_skew_p z1b_skew z1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xz1b_pre_n z1b_pre z1b_skew vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout of about 6 into the output stage
Xz1b_pre_p z1b_pre z1b_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xz1b_out_n z1b z1b_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xz1b_out_p z1b z1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xfbp_pre_n fbp_pre fbp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 15% under the complement predriver to offset the skew stage
Xfbp_pre_p fbp_pre fbp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ same ratio
Xfbp_out_n fbp fbp_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xfbp_out_p fbp fbp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xfbpb_skew_n fbpb_skew fbp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xfbpb_skew_p fbpb_skew fbp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xfbpb_pre_n fbpb_pre fbpb_skew vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout of about 6 into the output stage
Xfbpb_pre_p fbpb_pre fbpb_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xfbpb_out_n fbpb fbpb_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xfbpb_out_p fbpb fbpb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xfbn_pre_n fbn_pre fbn_gate vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 15% under the complement predriver to offset the skew stage
Xfbn_pre_p fbn_pre fbn_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ same ratio
Xfbn_out_n fbn fbn_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xfbn_out_p fbn fbn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges
Xfbnb_skew_n fbnb_skew fbn_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light stage that makes the complement, fast enough to keep skew under 0.1 ns
Xfbnb_skew_p fbnb_skew fbn_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xfbnb_pre_n fbnb_pre fbnb_skew vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout of about 6 into the output stage
Xfbnb_pre_p fbnb_pre fbnb_skew vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matched edges
Xfbnb_out_n fbnb fbnb_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF line in under 0.5 ns at tt
Xfbnb_out_p fbnb fbnb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 3x the nmos for matched edges

* wiring estimates
Cw_clk_b clk_b vss 2f $ local
Cw_clk_buf clk_buf vss 2f $ local
Cw_phase1_stack phase1_stack vss 0.5f $ stack node
Cw_phase2_stack phase2_stack vss 0.5f $ stack node
Cw_phase1 phase1 vss 2f $ fans out to the line drivers and the delay
Cw_phase1_b phase1_b vss 1f $ local
Cw_phase2 phase2 vss 2f $ fans out to the line drivers and the delay
Cw_phase2_b phase2_b vss 1f $ local
Cw_delay1_ramp delay1_ramp vss 1f $ local, the resistor carries its own parasitic
Cw_delay2_ramp delay2_ramp vss 1f $ local, the resistor carries its own parasitic
Cw_phase1d phase1d vss 2f $ fans out to the line driver and the feedback delay
Cw_phase1d_b phase1d_b vss 2f $ fans out to three gates
Cw_phase2d phase2d vss 2f $ fans out to the line driver and the feedback delay
Cw_phase2d_b phase2d_b vss 2f $ fans out to three gates
Cw_feedback1_ramp feedback1_ramp vss 1f $ local, the resistor carries its own parasitic
Cw_feedback2_ramp feedback2_ramp vss 1f $ local, the resistor carries its own parasitic
Cw_feedback1_b feedback1_b vss 3f $ runs back to the latch
Cw_feedback2_b feedback2_b vss 3f $ runs back to the latch
Cw_cal_b cal_b vss 3f $ runs along the gated drivers
Cw_cal_buf cal_buf vss 3f $ runs along the gated drivers
Cw_s1_stack s1_stack vss 0.5f $ stack node
Cw_z1_stack z1_stack vss 0.5f $ stack node
Cw_fbp_stack fbp_stack vss 0.5f $ stack node
Cw_fbn_stack fbn_stack vss 0.5f $ stack node
Cw_s1_gate s1_gate vss 1f $ local
Cw_z1_gate z1_gate vss 1f $ local
Cw_fbp_gate fbp_gate vss 1f $ local
Cw_fbn_gate fbn_gate vss 1f $ local
Cw_p1_pre p1_pre vss 2f $ short run to the output stage
Cw_p1b_pre p1b_pre vss 2f $ short run to the output stage
Cw_p1b_skew p1b_skew vss 1f $ local
Cw_p2_pre p2_pre vss 2f $ short run to the output stage
Cw_p2b_pre p2b_pre vss 2f $ short run to the output stage
Cw_p2b_skew p2b_skew vss 1f $ local
Cw_p1d_pre p1d_pre vss 2f $ short run to the output stage
Cw_p1db_pre p1db_pre vss 2f $ short run to the output stage
Cw_p1db_skew p1db_skew vss 1f $ local
Cw_p2d_pre p2d_pre vss 2f $ short run to the output stage
Cw_p2db_pre p2db_pre vss 2f $ short run to the output stage
Cw_p2db_skew p2db_skew vss 1f $ local
Cw_s1_pre s1_pre vss 2f $ short run to the output stage
Cw_s1b_pre s1b_pre vss 2f $ short run to the output stage
Cw_s1b_skew s1b_skew vss 1f $ local
Cw_z1_pre z1_pre vss 2f $ short run to the output stage
Cw_z1b_pre z1b_pre vss 2f $ short run to the output stage
Cw_z1b_skew z1b_skew vss 1f $ local
Cw_fbp_pre fbp_pre vss 2f $ short run to the output stage
Cw_fbpb_pre fbpb_pre vss 2f $ short run to the output stage
Cw_fbpb_skew fbpb_skew vss 1f $ local
Cw_fbn_pre fbn_pre vss 2f $ short run to the output stage
Cw_fbnb_pre fbnb_pre vss 2f $ short run to the output stage
Cw_fbnb_skew fbnb_skew vss 1f $ local
.ends phases
