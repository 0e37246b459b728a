* ============================================================================
* settle_time.inc    Last exit of the bias current from 5%
* ============================================================================

* The scan runs back from the end of the run. Every point inside the band
* is counted, so a missing or garbled current leaves startup_us undefined
* instead of reading as an instant start.
let err = abs(ib/ibias_end - 1)
let inside = 0
let last_out = -1
let k = npts - 1
while k ge 0
  if err[k] gt 0.05
    let last_out = k
    break
  end
  let inside = inside + (err[k] le 0.05)
  let k = k - 1
end
if last_out ge 0
  let startup_us = tvec[last_out]/1e-6
else
  if inside eq npts
    let startup_us = 0
  else
    echo "Error: the bias current could not be timed"
  end
end
