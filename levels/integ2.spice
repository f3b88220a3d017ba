.subckt integ2 inp inn refp refn vcm vcmi outp outn ibias boost cmc
+ p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss

Xota sumn sump outp outn vcm ibias boost cmc p1 p1b p2 p2b vdd vss ota2
Xsc inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss sc2

* estimated wire loads
Cw_sump sump vss 4f
Cw_sumn sumn vss 4f
Cw_outp outp vss 8f
Cw_outn outn vss 8f
.ends integ2
