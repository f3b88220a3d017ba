offset of the first integrator with its input shorted, the dac alternating, at trim codes 0, +1, -1, +16 and -32
.param ramp=0.2u period=200n start={ramp+6*period} reads=4 segment={(reads+1)*period}
.csparam first_read={start+period+0.45*period}
.csparam read_span={reads*period}
.csparam drift_cycles={reads}
.csparam segment_length={segment}
.include benches/references.inc
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vvss vss 0 0
Iibias1 vdd ibias1 10u
Iibias2 vdd ibias2 5u

Vclk clk_src 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
Rclk clk_src clk 50

* calibration short on, input at vcm, dac bit alternating every cycle (changes mid p1)
Vcal cal_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rcal cal_src cal 1k
Rinp vcm inp 500
Rinn vcm inn 500
Vv v_src 0 pulse(0 {vdd} {ramp+50n} 1n 1n {period-1n} {2*period})
Rv v_src v 1k
Evb vb_src 0 vdd v_src 1
Rvb vb_src vb 1k

* trim code, two's complement t5..t0: 0, +1, -1, +16, -32 in segments of reads + 1 cycles,
* each changed mid p1 of its first cycle, which is then left out
Vt0 t0_src 0 pwl(0 0 {start+segment+50n} 0 {start+segment+51n} {vdd} {start+3*segment+50n} {vdd} {start+3*segment+51n} 0)
Vt1 t1_src 0 pwl(0 0 {start+2*segment+50n} 0 {start+2*segment+51n} {vdd} {start+3*segment+50n} {vdd} {start+3*segment+51n} 0)
Vt2 t2_src 0 pwl(0 0 {start+2*segment+50n} 0 {start+2*segment+51n} {vdd} {start+3*segment+50n} {vdd} {start+3*segment+51n} 0)
Vt3 t3_src 0 pwl(0 0 {start+2*segment+50n} 0 {start+2*segment+51n} {vdd} {start+3*segment+50n} {vdd} {start+3*segment+51n} 0)
Vt4 t4_src 0 pwl(0 0 {start+2*segment+50n} 0 {start+2*segment+51n} {vdd} {start+4*segment+50n} {vdd} {start+4*segment+51n} 0)
Vt5 t5_src 0 pwl(0 0 {start+2*segment+50n} 0 {start+2*segment+51n} {vdd} {start+3*segment+50n} {vdd} {start+3*segment+51n} 0
+ {start+4*segment+50n} 0 {start+4*segment+51n} {vdd})
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k

Xphases clk v vb cal p1 p1b p1d p1db p2 p2b p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss phases
Xinteg1 inp inn refp refn vcm vcmi trimlo trimhi t0 t1 t2 t3 t4 t5 x1p x1n ibias1 boost1 cmc1
+ p1 p1b p2 p2b p1d p1db p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss integ1
Xinteg2 x1p x1n refp refn vcm vcmi x2p x2n ibias2 boost2 cmc2
+ p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss integ2
.include levels/integ1.spice
.include levels/integ2.spice

* x1 is read near the end of p1, where it holds, one cycle into each segment and reads cycles later
.tran 1n {start+5*segment+100n} {start} 2n uic

.control
save v(x1p) v(x1n)
run
let vdiff = v(x1p) - v(x1n)

* segments 1 to 5 hold codes 0, +1, -1, +16 and -32; the drift per cycle is Cs/Ci = 1/2 of the offset
foreach segment 0 1 2 3 4
  let t_first = first_read + $segment*segment_length
  let t_last = t_first + read_span
  meas tran x1_first find vdiff at=$&t_first
  meas tran x1_last find vdiff at=$&t_last
  let offset = 1000*(x1_last - x1_first)/(drift_cycles/2)
  set offset_{$segment} = "$&offset"
end

let offset_mv = $offset_0
let trim_step_mv = ($offset_3 - $offset_4)/48
let trim_step_plus_mv = $offset_1 - $offset_0
let trim_step_minus_mv = $offset_0 - $offset_2
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_plus_mv = $&trim_step_plus_mv"
echo "trim_step_minus_mv = $&trim_step_minus_mv"
.endc
.end
