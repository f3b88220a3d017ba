.subckt dsmon inp inn refp refn vcm vcmi trimlo trimhi t0 t1 t2 t3 t4 t5 cal clk ibias1 ibias2 bit bitb vdd vss

Xphases clk bit bitb cal p1 p1b p1d p1db p2 p2b p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss phases

* boost and cmc of each amplifier are bench ports only
Xinteg1 inp inn refp refn vcm vcmi trimlo trimhi t0 t1 t2 t3 t4 t5 x1p x1n ibias1 boost1 cmc1
+ p1 p1b p2 p2b p1d p1db p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss integ1
Xinteg2 x1p x1n refp refn vcm vcmi x2p x2n ibias2 boost2 cmc2
+ p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss integ2
Xquantizer x2p x2n p1 bit bitb vdd vss quantizer

* estimated wire loads
Cw_x1p x1p vss 15f $ first integrator output routed to the second
Cw_x1n x1n vss 15f
Cw_x2p x2p vss 8f
Cw_x2n x2n vss 8f
Cw_p1 p1 vss 30f $ clock lines run the length of both integrators and the quantizer
Cw_p1b p1b vss 30f
Cw_p2 p2 vss 30f
Cw_p2b p2b vss 30f
Cw_p1d p1d vss 30f
Cw_p1db p1db vss 30f
Cw_p2d p2d vss 20f
Cw_p2db p2db vss 20f
Cw_s1 s1 vss 20f
Cw_s1b s1b vss 20f
Cw_z1 z1 vss 20f
Cw_z1b z1b vss 20f
Cw_fbp fbp vss 20f
Cw_fbpb fbpb vss 20f
Cw_fbn fbn vss 20f
Cw_fbnb fbnb vss 20f
.ends dsmon
