* ============================================================================
* flicker_corner.inc    Flicker corner of an input noise spectrum
* ============================================================================

* The power spectrum from fit_lo to fit_hi is fitted as white + flicker/f,
* each point weighted by its own size, and the corner is where the two parts
* are equal. A fit without both parts positive prints no corner.
let fit_f = real(noise_f)
let fit_p = real(noise_v)^2
let fit_use = (fit_f ge fit_lo) & (fit_f le fit_hi)
let fit_count = mean(fit_use)*length(fit_use)
if fit_count < 5
  echo "Error: fewer than five noise points between fit_lo and fit_hi"
else
  let fit_scale = vecmax(fit_p)
  let fit_s = fit_p/fit_scale
  let fit_x = fit_lo/fit_f
  let fit_w = fit_use/fit_s^2
  let sum_a = mean(fit_w)
  let sum_b = mean(fit_w*fit_x)
  let sum_c = mean(fit_w*fit_x^2)
  let sum_d = mean(fit_w*fit_s)
  let sum_e = mean(fit_w*fit_x*fit_s)
  let fit_det = sum_a*sum_c - sum_b^2
  let fit_white = (sum_d*sum_c - sum_b*sum_e)/fit_det
  let fit_flicker = (sum_a*sum_e - sum_b*sum_d)/fit_det
  if (fit_white le 0) | (fit_flicker le 0)
    echo "Error: the noise spectrum has no positive white and flicker parts"
  else
    let flicker_corner_mhz = fit_lo*fit_flicker/fit_white/1e6
    let white_nv = 1e9*sqrt(fit_white*fit_scale)
    echo "flicker_corner_mhz = $&flicker_corner_mhz"
    echo "noise_white_nv = $&white_nv"
  end
end
