ota2 open-loop gain in the integrator's p2 network, with the outputs centred and at their peak swing
.param ramp=1u swing=0.5
.csparam swing={swing}
.include benches/references.inc
Vsupply vdd 0 {vdd}
Iibias vdd ibias 5u

* clocks held in p2 with v = 1
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vfbp fbp 0 {vdd}
Vfbpb fbpb 0 0
Vfbn fbn 0 0
Vfbnb fbnb 0 {vdd}
Vvss vss 0 0

* input at vcm through the source resistance
Rinp vcm inp 500
Rinn vcm inn 500

* the network loads the outputs as in p2, but its summing nodes are bench nodes,
* so the amplifier is driven open loop at its own inputs
Xota vip vin outp outn vcm ibias boost cmc p1 p1b p2 p2b vdd vss ota2
Xsc inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p2 p2b p1d p1db fbp fbpb fbn fbnb vdd vss sc2
Xq outp outn p1 q qb vdd vss quantizer
Lsump vcmi sump 1e9
Lsumn vcmi sumn 1e9

* dc operating point: differential feedback to the target output (vtarget) and a common-mode
* loop on cmc (vloop its gain, vcmc its reference), both through large inductors and closed only
* at dc, so the cmfb's own network is all that cmc sees at the analysis frequencies
Vtarget target 0 0
Edm dm target outp outn 1
Ldm dm dm_dc 1e9
Cdm dm_dc 0 1
Einp vip_dc vcmi dm_dc 0 -0.5
Einn vin_dc vcmi dm_dc 0 0.5
Vinp vip vip_dc dc 0 ac 0.5
Vinn vin vin_dc dc 0 ac 0.5 180
Vcmc cmc_reference 0 0.72
Vloop loop 0 0
Bcm cmc_loop cmc_reference v = v(loop)*((v(outp)+v(outn))/2 - v(vcm))
Lloop cmc_loop cmc_dc 1e9
Ccm cmc_dc 0 1
Lcm cmc_dc cmc 1e9

.control
set worst_gain = 999
set worst_cmc_offset = 0
set coarse_low = 0.3
set coarse_high = 1.3
foreach point 0 1
  let output = $point*swing
  if $point = 0
    set name = centre
  else
    set name = swing
  end
  alter @vtarget[dc] = -$&output

  * Bracket the centring level with the loop open. A sweep point whose operating point failed
  * falls back to a transient one, in which the inductors still hold a voltage, so such points
  * are skipped.
  alter @vloop[dc] = 0
  dc vcmc $coarse_low $coarse_high 5m
  let centre_error = (v(outp)+v(outn))/2 - v(vcm)
  let settled = abs(v(cmc) - v(cmc_reference)) + abs(v(dm) - v(dm_dc)) lt 1u
  let level = v(cmc_reference)
  let last = length(centre_error) - 1
  let above = -1
  let below = -1
  let k = 0
  while k <= last
    if settled[k]
      if centre_error[k] > 0
        let above = k
      else
        let below = k
        break
      end
    end
    let k = k + 1
  end
  if above < 0
    echo "search: the outputs sit below vcm at the start of the cmc sweep, $coarse_low V"
    quit 1
  end
  if below < 0
    echo "search: the outputs stay above vcm over the cmc sweep, up to $coarse_high V"
    quit 1
  end
  let bracket = level[above]
  set cmc_low = "$&bracket"
  let bracket = level[below]
  set cmc_high = "$&bracket"

  * The operating point is taken with the loop closed at unit gain, because at the peak swing
  * 1 uV of cmc moves the open-loop output common mode by tens of mV and a fresh open-loop
  * operating point can land on a second, latched solution. The second pass moves the reference
  * to the level of the first, which leaves the outputs a few uV from vcm. A level inside the
  * sweep's bracket is taken. At the peak swing the coarse sweep can jump branches and bracket the
  * wrong level, so there a level outside it is also taken where both rectifier nodes sit within
  * 10 mV of their levels at the centre, which shows the bias in the same idle state; otherwise the
  * closed loop starts again from the bracket's upper end and from its middle.
  alter @vloop[dc] = 1
  let middle = ($cmc_low + $cmc_high)/2
  set cmc_middle = "$&middle"
  set accepted = 0
  foreach start $cmc_low $cmc_high $cmc_middle
    set cmc_reference = "$start"
    foreach pass 1 2
      alter @vcmc[dc] = $cmc_reference
      op
      let found = v(cmc)
      set cmc_reference = "$&found"
    end
    if v(cmc) >= $cmc_low
      if v(cmc) <= $cmc_high
        set accepted = 1
      end
    end
    if $point = 1
      let shift = max(abs(v(boost) - $boost_centre), abs(v(xota.x2) - $x2_centre))
      if shift < 10m
        set accepted = 1
      end
    end
    if $accepted = 1
      break
    end
  end
  if abs(v(cmc) - v(cmc_loop)) + abs(v(dm) - v(dm_dc)) > 1u
    echo "search: the operating point with the loop closed did not converge"
    quit 1
  end
  let out_cm = 1000*((v(outp)+v(outn))/2 - v(vcm))
  echo "out_cm_{$name}_mv = $&out_cm"
  if abs(out_cm) > 5
    echo "search: the outputs sit $&out_cm mV from vcm at the level found"
    quit 1
  end
  if $accepted = 0
    echo "search: the level found, $cmc_reference V, lies outside the bracket of the cmc sweep, and the bias is not in its idle state"
    quit 1
  end
  if $point = 0
    let level = v(boost)
    set boost_centre = "$&level"
    let level = v(xota.x2)
    set x2_centre = "$&level"
  end
  let out_diff = v(outp) - v(outn)
  let cmc_offset = 1000*(v(cmc) - v(ibias))
  echo "out_diff_{$name}_v = $&out_diff"
  echo "cmc_offset_{$name}_mv = $&cmc_offset"
  if abs(cmc_offset) > $worst_cmc_offset
    let magnitude = abs(cmc_offset)
    set worst_cmc_offset = "$&magnitude"
  end

  ac dec 20 1 1g
  let gain = db((v(outp)-v(outn))/(v(vip)-v(vin)))
  meas ac gain_at_1hz find gain at=1
  echo "dc_gain_{$name}_db = $&gain_at_1hz"
  if gain_at_1hz < $worst_gain
    set worst_gain = "$&gain_at_1hz"
  end
  if $point = 0
    meas ac ugf when gain=0
    let ugf_mhz = ugf/1e6
    echo "ugf_mhz = $&ugf_mhz"

    * the swing moves the centring level by far less than 25 mV, and a coarse sweep from far
    * below it converges slowly with the outputs at the rails
    let bound = $cmc_reference - 25m
    set coarse_low = "$&bound"
    let bound = $cmc_reference + 25m
    set coarse_high = "$&bound"
  end
end

* the switched-capacitor cmfb refreshes cmc to the ibias level, so the distance between the two
* is the common-mode error that the modulator really has
echo "cmc_offset_mv = $worst_cmc_offset"
echo "dc_gain_db = $worst_gain"
.endc
.end
