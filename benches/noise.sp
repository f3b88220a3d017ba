in-band noise of both integrators in their p2 networks, from .noise (an estimate)
.param ramp=1u
.include benches/references.inc
Vsupply vdd 0 {vdd}
Vvss vss 0 0
Iibias1 vdd ibias1 10u
Iibias2 vdd ibias2 5u

* clocks held in p2 with v = 1 and cal low; phase sets p2 (1) or no phase at all (0), which leaves
* the top plates floating for the capacitance measurement
.param phase=1
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Ep2 p2 0 vdd 0 {phase}
Ep2b p2b 0 vdd 0 {1-phase}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Ep2d p2d 0 vdd 0 {phase}
Ep2db p2db 0 vdd 0 {1-phase}
Es1 s1 0 vdd 0 {1-phase}
Es1b s1b 0 vdd 0 {phase}
Vz1 z1 0 0
Vz1b z1b 0 {vdd}
Efbp fbp 0 vdd 0 {phase}
Efbpb fbpb 0 vdd 0 {1-phase}
Vfbn fbn 0 0
Vfbnb fbnb 0 {vdd}
Rt0 vss t0 1k
Rt1 vss t1 1k
Rt2 vss t2 1k
Rt3 vss t3 1k
Rt4 vss t4 1k
Rt5 vss t5 1k

* input at vcm through the source resistance, with an ac source for the capacitance measurement
Vdrivep vcm drivep dc 0 ac 0
Vdriven vcm driven dc 0 ac 0
Rinp drivep inp 500
Rinn driven inn 500

* first integrator in its p2 network, second one driven by it
Xota1 sumn1 sump1 outp1 outn1 vcm ibias1 boost1 cmc1 p1 p1b p2 p2b vdd vss ota1
Xsc1 inp inn refp refn vcm vcmi tpp tpn sump1 sumn1 outp1 outn1 p1 p1b p2 p2b s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss sc1
Xtrim tpp tpn trimlo trimhi t0 t1 t2 t3 t4 t5 p1d p1db p2d p2db vdd vss trim
Xota2 sumn2 sump2 outp2 outn2 vcm ibias2 boost2 cmc2 p1 p1b p2 p2b vdd vss ota2
Xsc2 outp1 outn1 refp refn vcm vcmi sump2 sumn2 outp2 outn2 p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss sc2
Xquantizer outp2 outn2 p1 bit bitb vdd vss quantizer

* top-plate probes: a 1 F coupling drives the node in the capacitance measurement and is shrunk otherwise
Vprobep probep 0 dc 0 ac 0
Vproben proben 0 dc 0 ac 0
Cprobep probep tpp 1e-18
Cproben proben tpn 1e-18

* dc operating point of each integrator: differential feedback and the level on cmc that
* centres the outputs, through large inductors that are open at the analysis frequencies
Edm1 dm1 0 outp1 outn1 1
Esump1 sump1_dc vcmi dm1 0 0.5
Esumn1 sumn1_dc vcmi dm1 0 -0.5
Lsump1 sump1_dc sump1 1e9
Lsumn1 sumn1_dc sumn1 1e9
Vcmc1 cmc1_dc 0 0.72
Lcm1 cmc1_dc cmc1 1e9
Edm2 dm2 0 outp2 outn2 1
Esump2 sump2_dc vcmi dm2 0 0.5
Esumn2 sumn2_dc vcmi dm2 0 -0.5
Lsump2 sump2_dc sump2 1e9
Lsumn2 sumn2_dc sumn2 1e9
Vcmc2 cmc2_dc 0 0.72
Lcm2 cmc2_dc cmc2 1e9

.control
set wr_singlescale
set wr_vecnames

* top-plate capacitance with no phase high: the whole node against Cs alone, which is driven
* from the input through the sampling switch that s1 holds on
alterparam phase=0
reset
op
alter cprobep = 1
alter cproben = 1
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac lin 1 1k 1k
let c_top_p = abs(i(vprobep))/(2*pi*1k)
let c_top_n = abs(i(vproben))/(2*pi*1k)
set top_plates = "$&c_top_p $&c_top_n"
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @vdrivep[acmag] = 1
alter @vdriven[acmag] = 1
ac lin 1 1k 1k
let c_s_p = abs(i(vprobep))/(2*pi*1k)
let c_s_n = abs(i(vproben))/(2*pi*1k)
echo "top_plates_and_cs_f $top_plates $&c_s_p $&c_s_n" > capacitance.txt
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter cprobep = 1e-18
alter cproben = 1e-18

alterparam phase=1
reset
foreach stage 1 2
  * step cmc up to the level that centres the outputs; sweeping only upwards makes
  * every operating point continue from the one below, because the open-loop common
  * mode has a second, latched solution above that level
  dc vcmc$stage 0.3 1.3 5m
  let centre_error = (v(outp$stage)+v(outn$stage))/2 - v(vcm)
  let level = v(cmc{$stage}_dc)
  let k = 0
  while centre_error[k] > 0
    let k = k + 1
  end
  let bracket = level[k-1]
  set cmc_low = "$&bracket"

  * then 0.5 mV and 50 uV steps over the bracket that the sweep before found; each sweep runs
  * one step past that bracket, because its last point may fall just short of the point where
  * the error changed sign
  let bracket = level[k] + 0.5m
  dc vcmc$stage $cmc_low $&bracket 0.5m
  let centre_error = (v(outp$stage)+v(outn$stage))/2 - v(vcm)
  let level = v(cmc{$stage}_dc)
  let k = 0
  while centre_error[k] > 0
    let k = k + 1
  end
  let bracket = level[k-1]
  set cmc_near = "$&bracket"
  let bracket = level[k] + 50u
  dc vcmc$stage $cmc_near $&bracket 50u
  let centre_error = (v(outp$stage)+v(outn$stage))/2 - v(vcm)
  let level = v(cmc{$stage}_dc)
  let k = 0
  while centre_error[k] > 0
    let k = k + 1
  end
  let bracket = level[k-1] + (level[k] - level[k-1])*centre_error[k-1]/(centre_error[k-1] - centre_error[k])
  set cmc_level = "$&bracket"
  dc vcmc$stage $cmc_near $cmc_level 50u
  alter @vcmc$stage[dc] = $cmc_level
end

* summing-node noise: the amplifier's own noise inside the band, rolled off by the closed loop above it
op
* each noise analysis leaves its integrated plot current, the spectrum just before it
noise v(sump1,sumn1) vprobep dec 20 10 1g
setplot previous
wrdata summing1.dat onoise_spectrum
noise v(sump2,sumn2) vprobep dec 20 10 1g
setplot previous
wrdata summing2.dat onoise_spectrum
.endc
.end
