* ============================================================================
* pump_dummy.inc    Dummy node departure from the pump output
* ============================================================================

* dummy_v and output_v hold the dummy node and the output over one run. The
* largest departure of either sign over the measured cycles goes into slot
* case_index of dummy_dev. Both extremes are preset to one volt, so a window
* that meas cannot read leaves a departure that no check accepts.
let departure = dummy_v - output_v
let t_from    = cycle_start + period
let t_to      = cycle_start + (cycles + 1)*period
let t_end     = time[length(time) - 1]
let dummy_hi  = 1
let dummy_lo  = -1
if t_end < t_to - 1p
  echo "Error: the run ends before its last pump cycle"
else
  meas tran dummy_hi max departure from=$&t_from to=$&t_to
  meas tran dummy_lo min departure from=$&t_from to=$&t_to
end
if (case_index < 0) | (case_index >= length(dummy_dev))
  echo "Error: pump case $&case_index has no slot for its dummy node departure"
else
  let dummy_dev[case_index] = dummy_hi
  if -dummy_lo > dummy_hi
    let dummy_dev[case_index] = -dummy_lo
  end
end
