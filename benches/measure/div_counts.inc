* ============================================================================
* div_counts.inc    Divide ratios, steps, wrong cycles and fb delay
* ============================================================================

* clk rises between consecutive fb rises
let vth = 0.5 * vsup
let n = length(time)
let tt = time[1,n-1]
let dt = tt - time[0,n-2]
let clk_high = v(clk) gt vth
let fb_high = v(fb) gt vth
let clk_rise = (clk_high[1,n-1] - clk_high[0,n-2]) gt 0.5
let fb_rise = (fb_high[1,n-1] - fb_high[0,n-2]) gt 0.5

* crossing times interpolated within the step
let v1 = v(clk)[1,n-1]
let dv = v1 - v(clk)[0,n-2] + (1 - clk_rise)
let t_clk = tt - dt * (v1 - vth) / dv * clk_rise
let v1 = v(fb)[1,n-1]
let dv = v1 - v(fb)[0,n-2] + (1 - fb_rise)
let t_fbx = tt - dt * (v1 - vth) / dv * fb_rise

let n_fb = floor(mean(fb_rise) * length(tt) + 0.5)
let t_fb = vector(n_fb)
let later = tt * 0 + 1
let j = 0
while j < n_fb
  let t_fb[j] = vecmin(t_fbx * fb_rise * later + (1 - fb_rise * later))
  let later = t_fbx gt (t_fb[j] + 1e-13)
  let j = j + 1
end
let count = vector(n_fb - 1)
let delay = vector(n_fb - 1)
let j = 0
while j < n_fb - 1
  let span = (t_clk gt t_fb[j]) and (t_clk le t_fb[j+1])
  let count[j] = floor(mean(clk_rise * span) * length(tt) + 0.5)
  let delay[j] = t_fb[j+1] - vecmax(t_clk * clk_rise * (t_clk lt t_fb[j+1]))
  let j = j + 1
end

* fb edge against the last clk rise, after start-up
let steady = delay[2,n_fb-2]
let fb_delay_ps = 1e12 * mean(steady)
let fb_delay_spread_ps = floor(1e13 * (vecmax(steady) - vecmin(steady)) + 0.5) / 10
echo "fb_delay_ps = $&fb_delay_ps"
echo "fb_delay_spread_ps = $&fb_delay_spread_ps"

* steady ratios, skipping the first two periods of a segment
let ratio_seg = vector(6)
compose ratio_seg values 16 17 18 19 20 16
let s = 0
while s < 6
  let nr = ratio_seg[s]
  let j = 0
  while j < n_fb - 1
    if t_fb[j] > (t_step[s] + 2 * 20 / fnow)
      if t_fb[j+1] < t_step[s+1]
        let n_meas = count[j]
        echo "n_meas_$&nr = $&n_meas"
      end
    end
    let j = j + 1
  end
  let s = s + 1
end

* periods around the steps
let j = 1
while j < n_fb - 2
  if t_fb[j] < t_step[3]
    if t_fb[j+1] > t_step[3]
      let n_before = count[j-1]
      let n_change = count[j]
      let n_after = count[j+1]
      echo "n_before_18_19 = $&n_before"
      echo "n_change_18_19 = $&n_change"
      echo "n_after_18_19 = $&n_after"
    end
  end
  if t_fb[j] < t_step[5]
    if t_fb[j+1] > t_step[5]
      let n_before = count[j-1]
      let n_change = count[j]
      let n_after = count[j+1]
      echo "n_before_20_16 = $&n_before"
      echo "n_change_20_16 = $&n_change"
      echo "n_after_20_16 = $&n_after"
    end
  end
  let j = j + 1
end

* periods that take a wrong ratio
* A period may take the ratio in force at its own ends or at the start of the
* one before, so a load one boundary late is not a wrong cycle. A divider that
* stops before the end of the run adds one.
let ratio_at = vector(n_fb)
let j = 0
while j < n_fb
  let r_now = ratio_seg[0]
  let s = 0
  while s < 6
    if t_fb[j] ge t_step[s]
      let r_now = ratio_seg[s]
    end
    let s = s + 1
  end
  let ratio_at[j] = r_now
  let j = j + 1
end

let wrong_cycles = 0
let checked = 0
let j = 1
while j < n_fb - 1
  if t_fb[j] > (t_step[0] + 2 * 20 / fnow)
    let c = count[j]
    let bad = (c ne ratio_at[j-1]) * (c ne ratio_at[j]) * (c ne ratio_at[j+1])
    let wrong_cycles = wrong_cycles + bad
    let checked = checked + 1
  end
  let j = j + 1
end
if (t_step[6] - t_fb[n_fb-1]) > (2 * 20 / fnow)
  let wrong_cycles = wrong_cycles + 1
end
if checked > 0
  echo "wrong_cycles = $&wrong_cycles"
else
  echo "Error: no divider period to check"
end
