integ1 loop gain with the clocks held in p2 and in p1, idle and at full boost
.param ramp=1u
.include benches/references.inc
Vsupply vdd 0 {vdd}
Vvss vss 0 0
Iibias vdd ibias 10u
Ibias2 vdd ibias2 5u

* held phases: hold selects p1 (1) or p2 (0, with v = 1); cal is low
.param hold=0 boost_current=0
Ep1 p1 0 vdd 0 {hold}
Ep1b p1b 0 vdd 0 {1-hold}
Ep2 p2 0 vdd 0 {1-hold}
Ep2b p2b 0 vdd 0 {hold}
Ep1d p1d 0 vdd 0 {hold}
Ep1db p1db 0 vdd 0 {1-hold}
Ep2d p2d 0 vdd 0 {1-hold}
Ep2db p2db 0 vdd 0 {hold}
Es1 s1 0 vdd 0 {hold}
Es1b s1b 0 vdd 0 {1-hold}
Vz1 z1 0 0
Vz1b z1b vdd 0
Efbp fbp 0 vdd 0 {1-hold}
Efbpb fbpb 0 vdd 0 {hold}
Vfbn fbn 0 0
Vfbnb fbnb vdd 0
Rt0 vss t0 1k
Rt1 vss t1 1k
Rt2 vss t2 1k
Rt3 vss t3 1k
Rt4 vss t4 1k
Rt5 vss t5 1k
Rinp vcm inp 500
Rinn vcm inn 500

* full boost: the rectifier diode forced to 11 uA, above the 9.9 to 10.8 uA that a fully switched replica gives it over the five corners (ff_hot the largest)
Iboost vdd boost {boost_current}


Xota sumn sump ap an vcm ibias boost cmc p1 p1b p2 p2b vdd vss ota1
Xsc inp inn refp refn vcm vcmi tpp tpn sump sumn outp outn p1 p1b p2 p2b s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss sc1
Xtrim tpp tpn trimlo trimhi t0 t1 t2 t3 t4 t5 p1d p1db p2d p2db vdd vss trim

* next stage: the second integrator's sampling network
Xsc2 outp outn refp refn vcm vcmi sump2 sumn2 x2p x2n p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss sc2
Rsump2 sump2 vcmi 1meg
Rsumn2 sumn2 vcmi 1meg
Rx2p x2p vcm 1meg
Rx2n x2n vcm 1meg

* tian probes between the amplifier outputs and the network
Vtp ap outp dc 0 ac 0
Vtn an outn dc 0 ac 0
Itp 0 outp dc 0 ac 0
Itn 0 outn dc 0 ac 0

* common-mode probe: cmc driven through a large capacitor, outputs shorted on demand
Ccmac cmc cmac 1e-18
Vcmac cmac 0 dc 0 ac 1
Cshp ap 0 1e-18
Cshn an 0 1e-18

* dc operating point through large inductors, open at the analysis frequencies
Edm dm 0 outp outn 1
Esump sump_dc vcmi dm 0 0.5
Esumn sumn_dc vcmi dm 0 -0.5
Lsump sump_dc sump 1e9
Lsumn sumn_dc sumn 1e9
Vcmc cmc_dc 0 0.72
Lcm cmc_dc cmc 1e9

.control
let worst_cm_error = 0
set pm_idle = 999
set pm_boost = 999
set pm_cm = 999
foreach phase 2 1
  foreach boosted 0 1
    if $phase = 1
      alterparam hold=1
    else
      alterparam hold=0
    end
    if $boosted = 1
      set state = boost
      alterparam boost_current=11u
    else
      set state = idle
      alterparam boost_current=0
    end
    reset

    * step cmc up to the level that centres the outputs; sweeping only upwards makes
    * every operating point continue from the one below, because the open-loop common
    * mode has a second, latched solution above that level
    dc vcmc 0.3 1.3 5m
    let centre_error = (v(outp)+v(outn))/2 - v(vcm)
    let level = v(cmc_dc)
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
    dc vcmc $cmc_low $&bracket 0.5m
    let centre_error = (v(outp)+v(outn))/2 - v(vcm)
    let level = v(cmc_dc)
    let k = 0
    while centre_error[k] > 0
      let k = k + 1
    end
    let bracket = level[k-1]
    set cmc_near = "$&bracket"
    let bracket = level[k] + 50u
    dc vcmc $cmc_near $&bracket 50u
    let centre_error = (v(outp)+v(outn))/2 - v(vcm)
    let level = v(cmc_dc)
    let k = 0
    while centre_error[k] > 0
      let k = k + 1
    end
    let bracket = level[k-1] + (level[k] - level[k-1])*centre_error[k-1]/(centre_error[k-1] - centre_error[k])
    set cmc_level = "$&bracket"
    dc vcmc $cmc_near $cmc_level 50u
    alter @vcmc[dc] = $cmc_level
    op
    let cm_error = 1000*abs((v(outp)+v(outn))/2 - v(vcm))
    echo "out_cm_p{$phase}_{$state}_mv = $&cm_error"
    if cm_error > $&worst_cm_error
      let worst_cm_error = cm_error
    end

    * differential loop: voltage injection, then current injection
    alter @vtp[acmag] = 0.5
    alter @vtn[acmag] = 0.5
    alter @vtn[acphase] = 180
    ac dec 20 1k 1g
    let tv = -(v(ap)-v(an))/(v(outp)-v(outn))
    set vplot = $curplot
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    alter @itp[acmag] = 0.5
    alter @itn[acmag] = 0.5
    alter @itn[acphase] = 180
    ac dec 20 1k 1g
    let ia = i(vtp)-i(vtn)
    let ti = -ia/(ia+1)
    let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossing when loop_db=0
    meas ac phase_at_crossing find loop_phase when loop_db=0
    let pm = 180 + phase_at_crossing
    let fu = crossing/1e6
    echo "pm_p{$phase}_{$state}_deg = $&pm"
    echo "fu_p{$phase}_{$state}_mhz = $&fu"
    if $boosted = 1
      if pm < $pm_boost
        set pm_boost = "$&pm"
      end
    else
      if pm < $pm_idle
        set pm_idle = "$&pm"
      end
    end
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0

    * common-mode loop at cmc: driven, then with the outputs shorted (blackman)
    alter ccmac = 1
    ac dec 20 1k 1g
    let ia_cm = i(vcmac)
    set aplot = $curplot
    alter cshp = 1
    alter cshn = 1
    ac dec 20 1k 1g
    let loop = {$aplot}.ia_cm/i(vcmac) - 1
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossing when loop_db=0
    meas ac phase_at_crossing find loop_phase when loop_db=0
    let pm = 180 + phase_at_crossing
    echo "pm_cm_p{$phase}_{$state}_deg = $&pm"
    if pm < $pm_cm
      set pm_cm = "$&pm"
    end
    alter ccmac = 1e-18
    alter cshp = 1e-18
    alter cshn = 1e-18
  end
end
echo "pm_idle_deg = $pm_idle"
echo "pm_boost_deg = $pm_boost"
echo "pm_cm_deg = $pm_cm"
echo "out_cm_error_mv = $&worst_cm_error"
.endc
.end
