.subckt sc1 a b c ctl ctlb vdd vss
XSone_nmos a ctl b vss fake_nfet w=2 l=0.15
XSone_pmos a ctlb b vdd fake_pfet w=4 l=0.35
XStwo_nmos c ctl b vss fake_nfet w=1 l=0.15
XStwo_pmos c ctlb b vdd fake_pfet w=1 l=0.35
.ends sc1
