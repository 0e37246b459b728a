Cuplin output duty cycle testbench
* ============================================================================
* duty.sp    Ring and buffer duty cycle at 1.0 GHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

Vsup   vdd    0  {vdd}
Vvctrl vctrl  0  {vdd/2}
Vvc    vc     0  {vdd/2}
Vb3    band3  0  0
Vb2    band2  0  0
Vb1    band1  0  0
Vb0    band0  0  0
Vmc    mc     0  {vdd}

* ----------------------------------------------------------------------------
* Ring, buffer and loads
* ----------------------------------------------------------------------------

Xvco  vdd 0 vctrl vc band3 band2 band1 band0 ringp ringn  vco
Xbuf  vdd 0 ringp ringn clk_out clk_div  buf
Xpre  vdd 0 clk_div mc presc_out  presc

* serializer input
Cser  clk_out   0  20f
* counter clock input, estimate
Cdiv  presc_out 0  5f

* The ring is released from an unbalanced state, otherwise it can rest at its
* symmetric operating point for the whole run.
.ic v(ringp)=1.4 v(ringn)=0.6

.control
set noaskquit

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------

* Search state lives in the const plot, and every run is destroyed once its
* frequency is copied out, so a stale measure can never be read back.
let supply    = @vsup[dc]
let vth       = supply / 2
let mid       = supply / 2
let target    = 1e9
let tolerance = 0.003
let band_freq = vector(16) * 0 - 1
let runs      = 0
let failed    = 0

* ----------------------------------------------------------------------------
* Band nearest 1 GHz at vc = vctrl = vdd/2
* ----------------------------------------------------------------------------

* Frequency falls as the code rises. The bisection keeps the pair fast/slow
* around the target, then both codes of the last pair are run.
alter vvc dc = $&mid
let fast = 0
let slow = 15
let done = 0
while done = 0
  if slow - fast gt 1
    let code = floor((fast + slow) / 2)
  else
    let code = -1
    if band_freq[slow] lt 0
      let code = slow
    end
    if band_freq[fast] lt 0
      let code = fast
    end
    if code lt 0
      let done = 1
    end
  end

  if done = 0
    let bit3 = floor(code / 8)
    let bit2 = floor(code / 4) - 2 * bit3
    let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
    let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
    alter vb3 dc = $&bit3 * $&supply
    alter vb2 dc = $&bit2 * $&supply
    alter vb1 dc = $&bit1 * $&supply
    alter vb0 dc = $&bit0 * $&supply
    tran 10p 16n
    let edge_a = 0
    let edge_b = 0
    meas tran edge_a when v(clk_out)=$&vth rise=1 td=4n
    meas tran edge_b when v(clk_out)=$&vth rise=3 td=4n
    let freq_now = 2 / max(edge_b - edge_a, 1e-12)
    let measured = (edge_a gt 0) & (edge_b gt edge_a)
    set freq_now = "$&freq_now"
    set measured = "$&measured"
    setplot const
    destroy all
    if $measured = 0
      let failed = 1
      let done = 1
    end
    let band_freq[code] = $freq_now
    let runs = runs + 1
    if slow - fast gt 1
      if band_freq[code] ge target
        let fast = code
      else
        let slow = code
      end
    end
  end
end

let band = slow
if abs(band_freq[fast] - target) le abs(band_freq[slow] - target)
  let band = fast
end
let bit3 = floor(band / 8)
let bit2 = floor(band / 4) - 2 * bit3
let bit1 = floor(band / 2) - 4 * bit3 - 2 * bit2
let bit0 = band - 8 * bit3 - 4 * bit2 - 2 * bit1
alter vb3 dc = $&bit3 * $&supply
alter vb2 dc = $&bit2 * $&supply
alter vb1 dc = $&bit1 * $&supply
alter vb0 dc = $&bit0 * $&supply

* ----------------------------------------------------------------------------
* Coarse control to 1 GHz by secant steps
* ----------------------------------------------------------------------------

* The first step is 50 mV in the direction that the error asks for if the
* frequency rises with vc. Later steps use the slope of the last two points,
* so a falling characteristic converges as well.
let vc_old   = mid
let freq_old = band_freq[band]
let vc_now   = mid
let error    = abs(freq_old / target - 1)
let steps    = 0
while (error gt tolerance) & (steps lt 10) & (failed = 0)
  if steps = 0
    let vc_now = mid + 0.05
    if freq_old gt target
      let vc_now = mid - 0.05
    end
  end
  alter vvc dc = $&vc_now
  tran 10p 16n
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_out)=$&vth rise=1 td=4n
  meas tran edge_b when v(clk_out)=$&vth rise=3 td=4n
  let freq_now = 2 / max(edge_b - edge_a, 1e-12)
  let measured = (edge_a gt 0) & (edge_b gt edge_a)
  set freq_now = "$&freq_now"
  set measured = "$&measured"
  setplot const
  destroy all
  if $measured = 0
    let failed = 1
  end
  let freq_new = $freq_now
  let runs  = runs + 1
  let steps = steps + 1
  let error = abs(freq_new / target - 1)
  if error gt tolerance
    let slope = (freq_new - freq_old) / (vc_now - vc_old)
    if abs(slope) lt 1e7
      let slope = 1e9
    end
    let vc_old   = vc_now
    let freq_old = freq_new
    let vc_now   = vc_now + (target - freq_new) / slope
    let vc_now   = min(max(vc_now, 0.2 * supply), 0.8 * supply)
  end
end

* ----------------------------------------------------------------------------
* Duty cycle at the found point
* ----------------------------------------------------------------------------

* Ten periods after 15 ns. Every measure is preset to -1, so one that finds
* nothing leaves a negative time behind instead of an earlier value.
if failed = 0
  alter vvc dc = $&vc_now
  tran 5p 28n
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
else
  echo "The ring gave no clock edges during the search, so no duty cycle is printed."
end
.endc

.end
