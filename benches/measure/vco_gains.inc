* ============================================================================
* vco_gains.inc    Coarse and fine tuning gains of the ring
* ============================================================================

* ----------------------------------------------------------------------------
* Gains by +-20 mV steps
* ----------------------------------------------------------------------------

* fgain holds coarse -20 mV, coarse +20 mV, fine -20 mV and fine +20 mV.
let failed = 0
if (vecmin(fgain) <= 0) | (vecmin(fctrl) <= 0)
  echo "Error: a gain or tuning-curve run gave no frequency"
  let failed = 1
end
let kof = (fgain[3] - fgain[2])/0.04
let koc = (fgain[1] - fgain[0])/0.04
let ratio = koc/kof

* ----------------------------------------------------------------------------
* Fine tuning curve
* ----------------------------------------------------------------------------

* The local gain at every second inner point is the slope across its two
* neighbours. The extremes start from the first slope rather than from fixed
* bounds, so a curve that falls with V_ctrl does not give a ratio of zero.
let kof_hi = (fctrl[2] - fctrl[0])/0.2
let kof_lo = kof_hi
let kof_points = vector(5)
let slot = 0
while slot < 5
  let point = 2*slot + 1
  let slope = (fctrl[point+1] - fctrl[point-1])/0.2
  let kof_points[slot] = slope
  if slope > kof_hi
    let kof_hi = slope
  end
  if slope < kof_lo
    let kof_lo = slope
  end
  let slot = slot + 1
end
let kof_ratio = kof_hi/kof_lo

if failed = 0
  echo "kof_mhz_per_v = $&kof"
  echo "koc_mhz_per_v = $&koc"
  echo "koc_over_kof = $&ratio"
  let point = 0
  foreach tag 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4
    let f_k = fctrl[point]
    let rel_k = fctrl[point]/fmid[best]
    echo "f_ctrl_mhz_$tag = $&f_k"
    echo "f_ctrl_rel_$tag = $&rel_k"
    let point = point + 1
  end
  let point = 0
  foreach tag 0p5 0p7 0p9 1p1 1p3
    let slope = kof_points[point]
    echo "kof_mhz_per_v_$tag = $&slope"
    let point = point + 1
  end
  echo "kof_ratio = $&kof_ratio"
end
