* ============================================================================
* pump_faults.inc    Pump charge faults over the phase sweep
* ============================================================================

* ----------------------------------------------------------------------------
* Tolerances
* ----------------------------------------------------------------------------
* A cycle must lie within 5% plus 100 ps of pump current of Icp times its
* offset, and within 2% plus 50 ps of the median cycle of its own case. The
* 100 ps hold the pump mismatch and PFD asymmetry shares of the static phase
* budget (35 ps each). A pulse held through the next edge, or a missed edge,
* moves a cycle by at least 2 ns of pump current anywhere in the sweep.
let expect_rel  = 0.05
let expect_time = 100e-12
let spread_rel  = 0.02
let spread_time = 50e-12

* ----------------------------------------------------------------------------
* Input checks
* ----------------------------------------------------------------------------
* valid is set only by a test that passes, because ngspice takes a condition
* on a missing vector as false.
let valid = 0
let cases = length(case_offset)
if (length(case_level) eq cases) & (length(case_current) eq cases) & (cycles >= 1) & (length(cycle_charge) eq cases*cycles)
  if (vecmin(case_current) > 0) & (vecmin(abs(case_offset)) > 0)
    let valid = 1
  else
    echo "Error: a pump case has no current or no offset"
  end
else
  echo "Error: the pump sweep does not hold $&cycles charges and one level and current for each of its cases"
end

* ----------------------------------------------------------------------------
* Cycles against the offset and against their case
* ----------------------------------------------------------------------------
let faults    = 0
let dev_max   = 0
let ratio_max = 0
let index = 0
while (valid = 1) & (index < cases)
  let first    = index*cycles
  let current  = case_current[index]
  let expect   = current*case_offset[index]
  let limit    = expect_rel*abs(expect) + expect_time*current
  let spread   = spread_rel*abs(expect) + spread_time*current

  * Lower median of the case
  let median = cycle_charge[first]
  let rank = (cycles - 1) - floor((cycles - 1)/2)
  let k = 0
  while k < cycles
    let below = 0
    let above = 0
    let m = 0
    while m < cycles
      if cycle_charge[first + m] < cycle_charge[first + k]
        let below = below + 1
      end
      if cycle_charge[first + m] > cycle_charge[first + k]
        let above = above + 1
      end
      let m = m + 1
    end
    if (below <= floor((cycles - 1)/2)) & (above <= rank)
      let median = cycle_charge[first + k]
    end
    let k = k + 1
  end

  * Departures
  let case_faults = 0
  set charges_fc = ""
  let k = 0
  while k < cycles
    let charge    = cycle_charge[first + k]
    let departure = abs(charge - expect)
    let ratio     = departure/limit
    if abs(charge - median)/spread > ratio
      let ratio = abs(charge - median)/spread
    end
    if ratio > 1
      let case_faults = case_faults + 1
    end
    if ratio > ratio_max
      let ratio_max = ratio
    end
    if departure/abs(expect) > dev_max
      let dev_max = departure/abs(expect)
    end
    let charge_fc = charge*1e15
    set charges_fc = "$charges_fc $&charge_fc"
    let k = k + 1
  end
  let faults = faults + case_faults

  * Case line
  let offset_ps = case_offset[index]*1e12
  let level_v   = case_level[index]
  let expect_fc = expect*1e15
  if case_faults > 0
    echo "pump case $&offset_ps ps at $&level_v V:$charges_fc fC against $&expect_fc fC, FAULT in $&case_faults cycles"
  else
    echo "pump case $&offset_ps ps at $&level_v V:$charges_fc fC against $&expect_fc fC"
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if valid = 1
  let dev_pct = 100*dev_max
  let measured = cases*cycles
  echo "sweep_cycles = $&measured"
  echo "sweep_faults = $&faults"
  echo "sweep_dev_pct_max = $&dev_pct"
  echo "sweep_tol_ratio_max = $&ratio_max"
else
  echo "Error: the pump sweep is incomplete, so no sweep figure is printed"
end
