* ============================================================================
* buf_edges.inc    Buffer duty, delay, edges and power
* ============================================================================

* ----------------------------------------------------------------------------
* Duty cycle over ten periods
* ----------------------------------------------------------------------------

* Every measure is preset to -1, so one that finds nothing leaves a
* negative time behind instead of the previous period's value.
let supply   = v(vdd_buf)[0]
let vth      = supply / 2
let valid    = 1
let high_out = 0
let high_div = 0
let k = 1
while k le 10
  let rise_out = -1
  let fall_out = -1
  let rise_div = -1
  let fall_div = -1
  meas tran rise_out when v(clk_out)=$&vth rise=$&k td=15n
  meas tran fall_out when v(clk_out)=$&vth fall=1 td=$&rise_out
  meas tran rise_div when v(clk_div)=$&vth rise=$&k td=15n
  meas tran fall_div when v(clk_div)=$&vth fall=1 td=$&rise_div
  if (rise_out lt 0) | (fall_out lt 0) | (rise_div lt 0) | (fall_div lt 0)
    let valid = 0
  end
  let high_out = high_out + fall_out - rise_out
  let high_div = high_div + fall_div - rise_div
  let k = k + 1
end
let first_rise = -1
let last_rise  = -1
meas tran first_rise when v(clk_out)=$&vth rise=1 td=15n
meas tran last_rise when v(clk_out)=$&vth rise=11 td=15n
if (first_rise lt 0) | (last_rise lt 0)
  let valid = 0
end
let span         = max(last_rise - first_rise, 1e-12)
let duty_pct     = 100 * high_out / span
let duty_div_pct = 100 * high_div / span

* ----------------------------------------------------------------------------
* Delay from the differential crossing
* ----------------------------------------------------------------------------

let in_diff  = v(inp) - v(inn)
let cross_in = -1
let cross_out = -1
meas tran cross_in when in_diff=0 rise=1 td=15n
meas tran cross_out when v(clk_out)=$&vth rise=1 td=$&cross_in
if (cross_in lt 0) | (cross_out lt 0)
  let valid = 0
end
let delay_ps = 1e12 * (cross_out - cross_in)

* ----------------------------------------------------------------------------
* Edges of clk_out, 10 to 90 percent
* ----------------------------------------------------------------------------

let v10 = 0.1 * supply
let v90 = 0.9 * supply
let rise_time = -1
let fall_time = -1
meas tran rise_time trig v(clk_out) val=$&v10 rise=1 td=15n targ v(clk_out) val=$&v90 rise=1 td=15n
meas tran fall_time trig v(clk_out) val=$&v90 fall=1 td=15n targ v(clk_out) val=$&v10 fall=1 td=15n
if (rise_time lt 0) | (fall_time lt 0)
  let valid = 0
end
let rise_ps = 1e12 * rise_time
let fall_ps = 1e12 * fall_time

* ----------------------------------------------------------------------------
* Buffer supply power over the same ten periods
* ----------------------------------------------------------------------------

let supply_current = 1
meas tran supply_current avg i(Vbuf) from=$&first_rise to=$&last_rise
if supply_current gt 0
  let valid = 0
end
let power_mw = -1e3 * supply_current * supply

if valid = 1
  echo "duty_pct = $&duty_pct"
  echo "duty_div_pct = $&duty_div_pct"
  echo "delay_ps = $&delay_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "power_mw = $&power_mw"
else
  echo "A clock edge was missing, so no figure is printed."
end
