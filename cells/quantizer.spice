.subckt quantizer inp inn clk q qb vdd vss
* strongarm
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow tail slows the common-mode drop, more gain before regeneration and less kick-back
Xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.65 V common mode at ss_cold, about 12 fF of gate
Xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.65 V common mode at ss_cold, about 12 fF of gate
Xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast regeneration, offset divided by the pair gain
Xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast regeneration, offset divided by the pair gain
Xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side to vdd
Xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side to vdd
Xreset_latch_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharges about 5 fF well within p2
Xreset_latch_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharges about 5 fF well within p2
Xreset_drain_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharges about 5 fF well within p2
Xreset_drain_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharges about 5 fF well within p2

* isolation buffers
* the latch outputs see only these inverters, so their loads do not depend on the sr state
* a low trip point keeps the common-mode dip early in evaluation from setting both sides
Xisolate_p_n latch_pb latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong nmos for a trip point near 0.4 vdd
Xisolate_p_p latch_pb latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbuffer_p_n set_b latch_pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbuffer_p_p set_b latch_pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges
Xisolate_n_n latch_nb latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong nmos for a trip point near 0.4 vdd
Xisolate_n_p latch_nb latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbuffer_n_n reset_b latch_nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbuffer_n_p reset_b latch_nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched edges

* sr latch
Xsr_q_na q set_b q_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack pulls 25 fF down in well under 1 ns
Xsr_q_nb q_stack qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack
Xsr_q_pa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls 25 fF up in well under 1 ns
Xsr_q_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the state through p2
Xsr_qb_na qb reset_b qb_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack pulls 25 fF down in well under 1 ns
Xsr_qb_nb qb_stack q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack
Xsr_qb_pa qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls 25 fF up in well under 1 ns
Xsr_qb_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the state through p2

* wiring estimates
Cw_tail tail vss 1f $ local
Cw_drain_p drain_p vss 0.5f $ local
Cw_drain_n drain_n vss 0.5f $ local
Cw_latch_p latch_p vss 1f $ local, matched to latch_n
Cw_latch_n latch_n vss 1f $ local, matched to latch_p
Cw_latch_pb latch_pb vss 0.5f $ local
Cw_set_b set_b vss 0.5f $ local
Cw_latch_nb latch_nb vss 0.5f $ local
Cw_reset_b reset_b vss 0.5f $ local
Cw_q_stack q_stack vss 0.3f $ stack node
Cw_qb_stack qb_stack vss 0.3f $ stack node
.ends quantizer
