.subckt ota2 vip vin vop von vcm ibias boost cmc p1 p1b p2 p2b vdd vss

* bias
* the kit's nfet models change bin with total width and finger count, so a mirror from ibias is
* made of repeated w=5 nf=4 units, the exact geometry of the reference, and other ratios are set
* from simulated currents
XMb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA reference, same density as the first amplifier

* input pair
XM1 a1 vip tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the first pair; offset and noise here are shaped by the first integrator
XM2 a2 vin tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
XMt0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 4.9 uA; 6.4 uA idle with the keep-alive share of the boost mirrors, enough for the idle crossing near 11 MHz
XMtb1 tail boost vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the rectifier; L=0.25 halves the gate load of the rectifier node against L=0.5, so the boost arrives within a few ns, and more units would lift gm1 at full boost
XMtb2 tail x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* first-stage loads
XML1 a1 pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the pcm diode
XML2 a2 pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB1a a1 pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one copy of the pbst diode a side: a third of the tail boost each, so the cmfb only ever adds load current and the loads cannot latch the outputs
XMLB2a a2 pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode control of the loads
XMcm pcm cmc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ carries the whole load current at the ibias level, so the cmc level sits within 7 mV of its refresh level at every corner
XPcm pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
XMo1 vop a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the load is 0.4 pF, a third of the first integrator's
XMo2 von a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs1a vop ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, 10 uA idle: the boosted sinks carry the slew, and 58 degrees idle at ff_hot is left
XMs1b vop ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2a von ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2b von ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink boost on both outputs
* a sink boosted on the falling output only leaves an offset that decays with the rectifier and
* kept the step 1 mV out for 80 ns, so each output gets both rectifiers
XMsb11 vop boost vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the rectifier, same bin as the tail boost; more units slowed the rectifier node more than they added sink current
XMsb12 vop x2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsb21 von boost vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsb22 von x2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation
XCc1 a1 m1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF: beta is 0.8 here against 0.5 in the first integrator
XCc2 a2 m2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRz1 m1 vop vss sky130_fd_pr__res_high_po_0p69 l=14 $ 7.3 kOhm at a width the generator draws: above 1/gm2, yet gm1*Rz stays low enough at full boost that the hold-phase loop does not cross 0 dB again near 250 MHz
XRz2 m2 von vss sky130_fd_pr__res_high_po_0p69 l=14

* replica pair
XMr1 r1 vip rtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA a side in weak inversion, so the summing-node kick switches it fully; 4 um2 for the release ratio under mismatch
XMr2 r2 vin rtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrt0 rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4.1 uA; with no feedback into this tail a fully switched replica gives each rectifier three times it, 9.2 to 10.0 uA over the corners

* current subtractor
XPa r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=1 for matching at a node capacitance that still lets the boost rise in a few ns
XPb r2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa1 boost r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sources 3 I1 into boost: the subtractor current charges the rectifier node at the start of a step, and 2x left the slew ratio at 2.45 at ff_hot
XPb1 x2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPa2 na r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, and the nmos copy takes the 3x, which saves the subtractor current of the sinking branch
XPb2 nb r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb1 boost nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sinks 3 I2 from boost, so boost takes 3 (I1 - I2) when positive
XNa1 x2 na vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sinks 3 I1 from x2
XNb1d boost nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter more sink than source at balance: the follower supplies the difference, so the mismatch of the subtractor no longer sets the standing boost (cmc offset 2.1 to 8.1 mV over 8 samples against 17 mV and two samples that did not centre)
XNa1d x2 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rectifier diodes
XDx1 boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small and short, so the subtractor moves its node within a few ns
XDx2 x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keep-alive clamp
* each rectifier node idles at about 0.14 uA, held by a follower from a stack that copies the diode,
* so the node releases within the hold and the node on the losing side cannot fall to vss
XPk kg pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.09 uA into the stack
XFk kg kg kd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the follower
XDk kd kd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the rectifier diode
XPl1 lb pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limits the follower to about 1.4 uA while its node is held at vss
XPl2 lx pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFb lb kg boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFx lx kg x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load boost
XMx1 pbst boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx2 pbst x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbst pbst pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched-capacitor cmfb
XCa1 cmc vop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF sense
XCa2 cmc von sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcm cmc vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF on the control node lowers the common-mode loop crossing, which the whole load current on XMcm raised (pm_cm 44.7 degrees at ff_hot without it)
XCb1 cb1t cb1b sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF refresh
XCb2 cb2t cb2b sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* refresh caps across the outputs in p2
XS1n cb1t p2 vop vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1p cb1t p2b vop vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2n cb1b p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3n cb2t p2 von vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3p cb2t p2b von vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4n cb2b p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* refresh caps to vcm and the bias level in p1
XS5n cb1t p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5p cb1t p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6n cb1b p1 ibias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7n cb2t p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7p cb2t p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8n cb2b p1 ibias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw_a1 a1 vss 5f
Cw_a2 a2 vss 5f
Cw_tail tail vss 4f
Cw_pcm pcm vss 3f
Cw_pbst pbst vss 2f
Cw_x2 x2 vss 3f
Cw_m1 m1 vss 7f $ cc bottom plate on metal3
Cw_m2 m2 vss 7f
Cw_rtail rtail vss 2f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_na na vss 2f
Cw_nb nb vss 2f
Cw_cb1t cb1t vss 2f
Cw_cb1b cb1b vss 2f
Cw_cb2t cb2t vss 2f
Cw_cb2b cb2b vss 2f
Cw_kg kg vss 2f
Cw_kd kd vss 1f
Cw_lb lb vss 1f
Cw_lx lx vss 1f
.ends ota2
