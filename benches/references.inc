* bench references: dc value for .op and ac, a ramp with the supply in transients
Vvcm vcm_src 0 dc 0.9 pwl(0 0 {ramp} 0.9)
Rvcm vcm_src vcm 50
Vvcmi vcmi_src 0 dc 1.1 pwl(0 0 {ramp} 1.1)
Rvcmi vcmi_src vcmi 50
Vrefp refp_src 0 dc 1.15 pwl(0 0 {ramp} 1.15)
Rrefp refp_src refp 50
Vrefn refn_src 0 dc 0.65 pwl(0 0 {ramp} 0.65)
Rrefn refn_src refn 50
Vtrimlo trimlo_src 0 dc 0.86875 pwl(0 0 {ramp} 0.86875)
Rtrimlo trimlo_src trimlo 50
Vtrimhi trimhi_src 0 dc 0.93125 pwl(0 0 {ramp} 0.93125)
Rtrimhi trimhi_src trimhi 50
