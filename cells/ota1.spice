.subckt ota1 vip vin vop von vcm ibias boost cmc p1 p1b p2 p2b vdd vss

* bias
* every mirror is made of equal fingers whose width sits inside one of the kit's model bins: a 4 um to 8 um
* ratio moves by 10 % with the narrow-width effect, and fingers on a bin edge can fall into different bins
XMb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA reference; L=2 so the tail and the load mirrors agree at their different drain voltages

* input pair
XM1 a1 vip tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ regular Vt at vcmi=1.1 V; 64 um2 for flicker noise, the largest share of the in-band noise, and 0.42 mV sigma(Vth); L=2 rather than 4 at the same area keeps the idle loop crossing near 20 MHz, which settling needs
XM2 a2 vin tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion at 10 uA, so full boost raises gm only about 2x

* tail
XMt0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA fixed, 1:1 with the reference; the keep-alive adds about 3 uA through the 8 boost units
XMtb1 tail boost vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 rectifier units: the first stage slews on them, and each unit more raises gm1 at full boost and costs about 3 degrees of the p1 margin there; L=0.5 keeps the gate load of the rectifier node small, so the boost arrives within a few ns
XMtb2 tail x2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units, other polarity

* first-stage loads
XML1 a1 pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, and W=16 for 0.25 V of vdsat: their vsd is Mo's vsg, 0.42 V at ff, 1.62 V and 110 C, where W=8 left 59 dB at the peak swing
XML2 a2 pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 keeps the loads under 1 mV of input offset
XMLB1 a1 pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5x the pbst diode, 1.5 rectifier units a side: a little under half the tail boost, so the cmfb only ever adds load current
XMLB2 a2 pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the first stage nearly balanced at every boost level

* common-mode control of the loads
XMcm pcm cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA when cmc sits at the ibias level, about half the fixed load current
XMcmf pcm ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fixed 2.5 uA
XPcm pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with each load; the inversion makes cmc up pull the outputs down

* second stage
XMo1 vop a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt, sized for 0.2 V of vdsat at the lower idle current so it stays saturated with the output at 1.3 V; L=1 for gain at ff_hot
XMo2 von a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMs1 vop ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=2 nf=7 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 17.5 uA idle sink, enough gm2 for the idle margin
XMs2 von ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=2 nf=7 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMsb11 vop boost vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 rectifier units from each rectifier, so both outputs fall on boosted current whichever side slews
XMsb12 vop x2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsb21 von boost vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsb22 von x2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* miller compensation
XCc1 a1 m1 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.89 pF for the idle crossing at the lower first-stage gm
XCc2 a2 m2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XRz1 m1 vop vss sky130_fd_pr__res_high_po_1p41 l=24 $ 6 kOhm at tt, at a width that the generator draws; above 1/gm2 at idle for the idle margin at ff_hot (55 degrees), and short enough that the zero does not lift the p1 crossing at full boost (58 degrees at ss_cold against 47 at l=28)
XRz2 m2 von vss sky130_fd_pr__res_high_po_1p41 l=24

* replica pair
XMr1 r1 vip rtail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 times the main pair's current density, so a 100 mV kick switches it nearly fully
XMr2 r2 vin rtail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrt0 rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA, with no feedback from the rectifiers, so a fully switched replica gives each rectifier four times it (9.9 to 10.8 uA over the corners); a replica tail boosted from the rectifiers spread it from 7 to 12.5 uA

* current subtractor
XPa r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb r2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa1 boost r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources 4 I1 into boost: the subtractor current charges the rectifier node at the start of a step
XPb1 x2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources 4 I2 into x2
XPa2 na r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, and the nmos copy takes the 4x, which saves 5 uA of idle current against a 2x pair of pmos copies
XPb2 nb r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb1 boost nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 4 I2 from boost, so boost takes 4 (I1 - I2) when positive
XNa1 x2 na vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 4 I1 from x2
XNb1d boost nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter unit more sink than source at balance: the follower supplies the difference, so the subtractor's mismatch does not set the standing boost
XNa1d x2 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rectifier diodes
XDx1 boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit: a few uA of subtractor output drive the 4-unit tail boost and the 12 sink units
XDx2 x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keep-alive and clamp
* each rectifier node is held at a diode's voltage by a follower, which feeds its keep-alive at idle, turns off as
* its node boosts and clamps the node that is switched off, so neither node keeps a memory of the step
XNk0 pk ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a fraction of a uA from the reference; at two thirds of this width the extracted rectifier current was still 1.17 times its idle at the end of the hold at ss_hot
XPk pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPk1 kg pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc2 kg kg nk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the followers, source at the rectifier level
XNc1 nk nk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the rectifier diodes
XNk1 vdd kg boost vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNk2 vdd kg x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load boost
XMx1 pbst boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit from each rectifier into pbst
XMx2 pbst x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbst pbst pbst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switched-capacitor cmfb
XCa1 cmc vop sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF sense, top plate on cmc to keep the bottom-plate parasitic off the divider
XCa2 cmc von sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCb1 cb1t cb1b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF refresh, settles the common mode in a few cycles
XCb2 cb2t cb2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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
XS6n cb1b p1 ibias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refreshed to the reference gate, where cmc must sit
XS7n cb2t p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7p cb2t p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8n cb2b p1 ibias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota1
