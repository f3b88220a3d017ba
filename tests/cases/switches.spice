* two transmission gates in sc1, written the ways a netlist may hold them
.subckt sc1 a b c ctl ctlb vdd vss
XSone_nmos a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ reason
XSONE_PMOS b ctlb a vdd sky130_fd_pr__pfet_01v8_lvt
+ w = 17 l = 0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58
XStwo_nmos c ctl b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XStwo_pmos c ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35
Xother c ctl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends sc1

.subckt ota1 a b vdd vss
XSthree_nmos a vdd b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ota1
