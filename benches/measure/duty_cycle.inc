* ============================================================================
* duty_cycle.inc    Output duty cycle over ten periods
* ============================================================================

* Ten periods after 15 ns. Every measure is preset to -1, so one that finds
* nothing leaves a negative time behind instead of an earlier value.
let valid    = 1
let high_sum = 0
let k = 1
while k le 10
  let rise_t = -1
  let fall_t = -1
  meas tran rise_t when v(clk_out)=$&vth rise=$&k td=15n
  meas tran fall_t when v(clk_out)=$&vth fall=1 td=$&rise_t
  if (rise_t lt 0) | (fall_t lt 0)
    let valid = 0
  end
  let high_sum = high_sum + fall_t - rise_t
  let k = k + 1
end
let first_rise = -1
let last_rise  = -1
meas tran first_rise when v(clk_out)=$&vth rise=1 td=15n
meas tran last_rise when v(clk_out)=$&vth rise=11 td=15n
if (first_rise lt 0) | (last_rise lt 0)
  let valid = 0
end
let span        = max(last_rise - first_rise, 1e-12)
let duty_pct    = 100 * high_sum / span
let f_mhz       = 1e-5 / span
let vc_v        = const.vc_now
let band_code   = const.band
let search_runs = const.runs
if valid = 1
  echo "duty_pct = $&duty_pct"
  echo "f_mhz = $&f_mhz"
  echo "band_code = $&band_code"
  echo "vc_v = $&vc_v"
  echo "search_runs = $&search_runs"
else
  echo "A clock edge was missing in the final run, so no duty cycle is printed."
end
