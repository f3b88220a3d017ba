.subckt integ1 inp inn refp refn vcm vcmi trimlo trimhi t0 t1 t2 t3 t4 t5 outp outn ibias boost cmc
+ p1 p1b p2 p2b p1d p1db p2d p2db s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss

* sump feeds the inverting input, so each Ci closes a negative loop
Xota sumn sump outp outn vcm ibias boost cmc p1 p1b p2 p2b vdd vss ota1
Xsc inp inn refp refn vcm vcmi tpp tpn sump sumn outp outn p1 p1b p2 p2b s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss sc1
Xtrim tpp tpn trimlo trimhi t0 t1 t2 t3 t4 t5 p1d p1db p2d p2db vdd vss trim

* estimated wire loads
Cw_sump sump vss 6f $ summing node, amplifier input to the capacitor array
Cw_sumn sumn vss 6f
Cw_tpp tpp vss 8f $ top-plate net shared with the trim array
Cw_tpn tpn vss 8f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends integ1
