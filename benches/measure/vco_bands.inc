* ============================================================================
* vco_bands.inc    Band coverage, overlap and steps of the ring
* ============================================================================

* ----------------------------------------------------------------------------
* Band nearest 1 GHz at V_ref
* ----------------------------------------------------------------------------
let best = 0
let k = 0
while k < 16
  if abs(fmid[k] - 1000) < abs(fmid[best] - 1000)
    let best = k
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Band frequencies
* ----------------------------------------------------------------------------

* A run without edges holds -1, and the overlap below is meaningless for a
* band whose frequency does not rise with V_C. Either is reported as an
* error and then no coverage or overlap is printed, so a zero entry or a
* reversed span can never pass as wide coverage.
let faulty = 0
let k = 0
while k < 16
  if (flo[k] <= 0) | (fmid[k] <= 0) | (fhi[k] <= 0)
    echo "Error: band $&k gave no frequency at some V_C"
    let faulty = faulty + 1
  else
    if fhi[k] <= flo[k]
      echo "Error: band $&k does not rise in frequency with V_C"
      let faulty = faulty + 1
    end
  end
  let k = k + 1
end

set lo = _lo_mhz
set mid = _mid_mhz
set hi = _hi_mhz
foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let flo_k = flo[$nn]
  let fmid_k = fmid[$nn]
  let fhi_k = fhi[$nn]
  echo "f_b$nn$lo = $&flo_k"
  echo "f_b$nn$mid = $&fmid_k"
  echo "f_b$nn$hi = $&fhi_k"
end

* ----------------------------------------------------------------------------
* Coverage and overlap of neighbouring bands
* ----------------------------------------------------------------------------
let cover_lo = vecmin(flo)
let cover_hi = vecmax(fhi)
let overlap = 1e3
let step_max = 0
let step_min = 1e3
let k = 0
while k < 15
  let top = fhi[k]
  if fhi[k+1] < top
    let top = fhi[k+1]
  end
  let bottom = flo[k]
  if flo[k+1] > bottom
    let bottom = flo[k+1]
  end
  let narrow = fhi[k] - flo[k]
  if fhi[k+1] - flo[k+1] < narrow
    let narrow = fhi[k+1] - flo[k+1]
  end
  let pct = 100*(top - bottom)/narrow
  if pct < overlap
    let overlap = pct
  end
  let stp = 100*(fmid[k]/fmid[k+1] - 1)
  if stp > step_max
    let step_max = stp
  end
  if stp < step_min
    let step_min = stp
  end
  let k = k + 1
end
let f1g = fmid[best]

if faulty = 0
  echo "cover_lo_mhz = $&cover_lo"
  echo "cover_hi_mhz = $&cover_hi"
  echo "overlap_pct = $&overlap"
  echo "band_step_pct_max = $&step_max"
  echo "band_step_pct_min = $&step_min"
  echo "band_1g_code = $&best"
  echo "f_1g_mid_mhz = $&f1g"
else
  echo "Error: $&faulty bands are faulty, so no coverage is printed"
end
