* ============================================================================
* pump_cycles.inc    Net pump charge of every reference cycle
* ============================================================================

* Cycle 0 settles and is not kept. Each charge is preset to one coulomb, so a
* window that meas cannot integrate leaves a charge that no check accepts.
* meas clips a window at the end of the run, so a short run is refused too.
let t_end = time[length(time) - 1]
let last_slot = (case_index + 1)*cycles - 1
if t_end < cycle_start + (cycles + 1)*period - 1p
  echo "Error: the run ends before its last pump cycle"
end
if (case_index < 0) | (last_slot >= length(cycle_charge))
  echo "Error: pump case $&case_index has no slot for its charges"
else
  let cycle = 1
  while cycle <= cycles
    let t_from  = cycle_start + cycle*period
    let t_to    = t_from + period
    let cycle_q = 1
    meas tran cycle_q integ i(vout) from=$&t_from to=$&t_to
    let cycle_charge[case_index*cycles + cycle - 1] = cycle_q
    let cycle = cycle + 1
  end
end
