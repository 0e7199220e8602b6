* First-integrator loop gain by double injection, included in the .control block of
* ota1_loop.sp and int1_drawn.sp after their operating point.
*
* A voltage source in series with the loop reads the loop gain alone only where the gate side
* is of far higher impedance than the summing-node side. The 200 um input pair's gate
* capacitance is not small against the summing node's, so the voltage ratio Tv alone overstates
* the margin. A second run injects a differential current at the same break, and
*   T = (Tv Ti - 1) / (Tv + Ti + 2)
* (Middlebrook's double injection) holds for any split of impedance, with
*   Tv = -(v(sn) - v(sp)) / (v(drivep) - v(driven))   break sources at +-0.5, injectors at 0
*   Ti = iA / iB                                        injectors at +-1, break sources at 0
* where iA is the differential current through the break sources into the summing nodes and
* iB = 2 - iA the rest, into the amplifier's gates.
*
* The deck provides: break sources vbreakp (drivep to sn) and vbreakn (driven to sp) and current
* injectors iinjp (into drivep) and iinjn (into driven), all at AC 0; and a source vdac whose DC
* value (0, 1 or -1) sets the DAC level that phase 2 holds on Cs1's plates.
* Prints, at each level, pm_zero_deg, pm_up_deg and pm_down_deg with their crossovers, and
* as the row's figures gain_db (amplifier open-loop gain at 10 Hz, DAC zero), pm_deg (the worst
* of the three) and ugf_hz (the crossover of the worst).

set pm_worst = 1000
set ugf_worst = 0
foreach level 0 1 -1
  alter @vdac[dc] = $level

  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vbreakp[acmag] = 0.5
  alter @vbreakn[acmag] = -0.5
  ac dec 20 1 10G
  let tv = -(v(sn) - v(sp))/(v(drivep) - v(driven))
  let open = (v(x1p) - v(x1n))/(v(drivep) - v(driven))
  let open_db = db(open)
  meas ac gain_level_db find open_db at=10
  set voltage_plot = $curplot

  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = -1
  ac dec 20 1 10G
  let ia = i(vbreakp) - i(vbreakn)
  let ti = ia/(2 - ia)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_level_hz when loop_db=0 fall=1
  meas ac phase_level_deg find loop_deg at=$&ugf_level_hz
  let pm_level = 180 + phase_level_deg

  if $level = 0
    echo "pm_zero_deg = $&pm_level"
    echo "ugf_zero_hz = $&ugf_level_hz"
    let gain_zero_db = {$voltage_plot}.gain_level_db
    set gain_zero = "$&gain_zero_db"
  end
  if $level = 1
    echo "pm_up_deg = $&pm_level"
    echo "ugf_up_hz = $&ugf_level_hz"
  end
  if $level = -1
    echo "pm_down_deg = $&pm_level"
    echo "ugf_down_hz = $&ugf_level_hz"
  end
  if pm_level < $pm_worst
    set pm_worst = "$&pm_level"
    set ugf_worst = "$&ugf_level_hz"
  end
end
echo "gain_db = $gain_zero"
echo "pm_deg = $pm_worst"
echo "ugf_hz = $ugf_worst"
