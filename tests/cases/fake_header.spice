* resistors in place of devices: the nmos is 2 kohm / w and the pmos 4 kohm / w, whatever the level
.param vdd=1.8
.subckt fake_nfet d g s b w=1 l=1
R1 d s {2000/w}
.ends fake_nfet
.subckt fake_pfet d g s b w=1 l=1
R1 d s {4000/w}
.ends fake_pfet
