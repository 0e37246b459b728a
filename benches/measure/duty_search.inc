* ============================================================================
* duty_search.inc    Band and coarse control for 1.0 GHz
* ============================================================================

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

* The duty cycle is specified at 1.0 GHz, so a search that ends its ten
* steps outside the tolerance fails here instead of measuring elsewhere.
if (failed = 0) & (error gt tolerance)
  echo "Error: the coarse search ended at a relative error of $&error from 1 GHz"
  let failed = 1
end
