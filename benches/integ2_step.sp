integ2 full-scale steps with its clock phases and the quantizer as load
* run 1: 10 warm-up cycles, 16 recorded cycles (4 zero-step, 12 alternating full-scale steps), then two
*        steps with p2 stretched to about 1 us: the first follows the train directly, the second follows
*        the first; each is settled against the end of its own p2 and timed from the rising edge of p2
* run 2: balanced (inputs and references at vcm, so no charge moves) with the bias free, recorded over
*        the five cycles before s1, for the idle supply and rectifier currents
.param ramp=1u period=200n start={ramp+10*period} stretch=1u bal=0
.param s1={start+16*period} s2={s1+period/2+stretch} s3={s2+period/2+stretch}
.param hi={0.9+0.25*(1-bal)} lo={0.9-0.25*(1-bal)}
.csparam idle_stop={s1}
.csparam idle_start={s1-5*period-20n}
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vamp vdda vdd 0
Vvss vss 0 0
Iibias2 vdd ibias2 5u

* references as in the other benches, pulled to vcm in the balanced run
Vvcm vcm_src 0 dc 0.9 pwl(0 0 {ramp} 0.9)
Rvcm vcm_src vcm 50
Vvcmi vcmi_src 0 dc 1.1 pwl(0 0 {ramp} 1.1)
Rvcmi vcmi_src vcmi 50
Vrefp refp_src 0 dc {hi} pwl(0 0 {ramp} {hi})
Rrefp refp_src refp 50
Vrefn refn_src 0 dc {lo} pwl(0 0 {ramp} {lo})
Rrefn refn_src refn 50

* clock: 27 cycles from the end of the ramp, the last one starting step s1, then two long p2 (clk low)
Vclk clk_a 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period} 27)
Vclk2 clk_src clk_a pulse(0 {vdd} {s2} 1n 1n {period/2-1n} {period/2+stretch} 2)
Rclk clk_src clk 50

* input x1: +fs, with -fs in step cycles 5, 7, 9, 11, 13, 15 and s2; changes mid p2 of the cycle before
Vinp inp_src 0 pwl(0 {hi}
+ {start+5*period-50n} {hi} {start+5*period-49n} {lo} {start+6*period-50n} {lo} {start+6*period-49n} {hi}
+ {start+7*period-50n} {hi} {start+7*period-49n} {lo} {start+8*period-50n} {lo} {start+8*period-49n} {hi}
+ {start+9*period-50n} {hi} {start+9*period-49n} {lo} {start+10*period-50n} {lo} {start+10*period-49n} {hi}
+ {start+11*period-50n} {hi} {start+11*period-49n} {lo} {start+12*period-50n} {lo} {start+12*period-49n} {hi}
+ {start+13*period-50n} {hi} {start+13*period-49n} {lo} {start+14*period-50n} {lo} {start+14*period-49n} {hi}
+ {start+15*period-50n} {hi} {start+15*period-49n} {lo} {start+16*period-50n} {lo} {start+16*period-49n} {hi}
+ {s2-50n} {hi} {s2-49n} {lo} {s3-50n} {lo} {s3-49n} {hi})
Vinn inn_src 0 pwl(0 {lo}
+ {start+5*period-50n} {lo} {start+5*period-49n} {hi} {start+6*period-50n} {hi} {start+6*period-49n} {lo}
+ {start+7*period-50n} {lo} {start+7*period-49n} {hi} {start+8*period-50n} {hi} {start+8*period-49n} {lo}
+ {start+9*period-50n} {lo} {start+9*period-49n} {hi} {start+10*period-50n} {hi} {start+10*period-49n} {lo}
+ {start+11*period-50n} {lo} {start+11*period-49n} {hi} {start+12*period-50n} {hi} {start+12*period-49n} {lo}
+ {start+13*period-50n} {lo} {start+13*period-49n} {hi} {start+14*period-50n} {hi} {start+14*period-49n} {lo}
+ {start+15*period-50n} {lo} {start+15*period-49n} {hi} {start+16*period-50n} {hi} {start+16*period-49n} {lo}
+ {s2-50n} {lo} {s2-49n} {hi} {s3-50n} {hi} {s3-49n} {lo})
Rinp inp_src inp 500
Rinn inn_src inn 500

* dac bit: 1 in the zero-step cycles, 0 in steps up (4, 6, 8, 10, 12, 14 and s1); changes mid p1
Vv v_src 0 pwl(0 {vdd}
+ {start+4*period+50n} {vdd} {start+4*period+51n} 0 {start+5*period+50n} 0 {start+5*period+51n} {vdd}
+ {start+6*period+50n} {vdd} {start+6*period+51n} 0 {start+7*period+50n} 0 {start+7*period+51n} {vdd}
+ {start+8*period+50n} {vdd} {start+8*period+51n} 0 {start+9*period+50n} 0 {start+9*period+51n} {vdd}
+ {start+10*period+50n} {vdd} {start+10*period+51n} 0 {start+11*period+50n} 0 {start+11*period+51n} {vdd}
+ {start+12*period+50n} {vdd} {start+12*period+51n} 0 {start+13*period+50n} 0 {start+13*period+51n} {vdd}
+ {start+14*period+50n} {vdd} {start+14*period+51n} 0 {start+15*period+50n} 0 {start+15*period+51n} {vdd}
+ {s1+50n} {vdd} {s1+51n} 0 {s2+50n} 0 {s2+51n} {vdd})
Rv v_src v 1k
Evb vb_src 0 vdd v_src 1
Rvb vb_src vb 1k
Rcal vss cal 1k

* rectifier sense: one diode finger held at each rectifier node's voltage carries that diode's current per finger
Erboost rboost 0 boost2 0 1
Vrboost rboost rboost_d 0
Xrboost rboost_d rboost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the boost diode
Erx2 rx2 0 xinteg2.xota.x2 0 1
Vrx2 rx2 rx2_d 0
Xrx2 rx2_d rx2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the x2 diode

Xphases clk v vb cal p1 p1b p1d p1db p2 p2b p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss phases
Xinteg2 inp inn refp refn vcm vcmi x2p x2n ibias2 boost2 cmc2
+ p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdda vss integ2
Xquantizer x2p x2n p1 q qb vdd vss quantizer
.include levels/integ2.spice

* gear, because trapezoidal ringing in the supply current would bias the release ratio
.tran 1n {s3+150n} {start-20n} 2n uic
.option method=gear

.control
save v(p1) v(p2) v(x2p) v(x2n) i(vamp) i(vrboost) i(vrx2)
set wr_singlescale
set wr_vecnames
run
let vdiff = v(x2p) - v(x2n)
let cm = (v(x2p) + v(x2n))/2
wrdata step.dat v(p1) v(p2) vdiff cm i(vamp) i(vrboost) i(vrx2)
alterparam bal=1
reset
tran 1n $&idle_stop $&idle_start 2n uic
wrdata idle.dat v(p1) i(vamp) i(vrboost) i(vrx2)
.endc
.end
