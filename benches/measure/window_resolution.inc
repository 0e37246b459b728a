* ============================================================================
* window_resolution.inc    Finest overdrive the window decides
* ============================================================================

* A read that finds no sample is preset to -1 and counts as wrong, so a
* missing output can never pass as a low decision.

* expected outputs per level: hi+d, hi-d pairs, then lo-d, lo+d pairs
let want_hi = vector(24)*0
let want_lo = vector(24)*0
let k = 0
while k < 12
  let want_hi[k] = 1
  let want_lo[k+12] = 1
  let k = k + 2
end

* read both outputs 1 ns before each level ends
let ok = vector(24)*0
let k = 0
while k < 24
  let tread = 5e-9 + (k+1)*40e-9 - 1e-9
  let vh_k = -1
  let vl_k = -1
  meas tran vh_k FIND v(vc_hi) AT=$&tread
  meas tran vl_k FIND v(vc_lo) AT=$&tread
  let got_hi = vh_k gt 0.5*vdd_v
  let got_lo = vl_k gt 0.5*vdd_v
  let miss = abs(got_hi - want_hi[k]) + abs(got_lo - want_lo[k])
  let ok[k] = (miss eq 0) & (vh_k ge 0) & (vl_k ge 0)
  let k = k + 1
end

* finest overdrive with every level at it and above decided correctly
let drives = vector(6)
let drives[0] = 50
let drives[1] = 20
let drives[2] = 10
let drives[3] = 5
let drives[4] = 2
let drives[5] = 1
let j = 0
let best = 0
let good = 1
while j < 6
  let good = good*ok[2*j]*ok[2*j+1]*ok[12+2*j]*ok[13+2*j]
  if good
    let best = drives[j]
  end
  let j = j + 1
end
if best > 0
  let resolution_mv = best
  echo "resolution_mv = $&resolution_mv"
else
  echo "vcwin: no overdrive decided correctly"
end
