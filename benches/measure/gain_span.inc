* ============================================================================
* gain_span.inc    Output span of the OTA with 60 dB of gain
* ============================================================================

* The span is the run of levels around vref that keep at least 60 dB,
* with both ends interpolated between their 10 mV points.
let mid = 0
let k = 0
while k < levels
  if abs(level_v[k]-vref_v) < abs(level_v[mid]-vref_v)
    let mid = k
  end
  let k = k + 1
end
if gain_db[mid] < 60
  echo "Error: ota gain below 60 dB at vref"
else
  let lo = mid
  while lo > 0
    if gain_db[lo-1] < 60
      break
    end
    let lo = lo - 1
  end
  let hi = mid
  while hi < levels-1
    if gain_db[hi+1] < 60
      break
    end
    let hi = hi + 1
  end
  if (lo eq 0) | (hi eq levels-1)
    echo "Error: ota 60 dB span reaches the end of the level sweep"
  else
    let out_lo_v = level_v[lo] + (60-gain_db[lo])*(level_v[lo-1]-level_v[lo])/(gain_db[lo-1]-gain_db[lo])
    let out_hi_v = level_v[hi] + (60-gain_db[hi])*(level_v[hi+1]-level_v[hi])/(gain_db[hi+1]-gain_db[hi])
    echo "out_lo_v = $&out_lo_v"
    echo "out_hi_v = $&out_hi_v"
  end
end
