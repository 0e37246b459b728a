* ============================================================================
* presc_speed.inc    Prescaler ratios, power and speed limit
* ============================================================================

* ----------------------------------------------------------------------------
* Runs from 1.0 GHz upward
* ----------------------------------------------------------------------------
* Every rate counts towards the speed limit, so a ratio lost at 1.0 or 1.3 GHz
* ends it there even when the faster runs divide correctly.
let f_list = vector(9)
compose f_list values 1.0e9 1.3e9 1.6e9 2.0e9 2.5e9 3.0e9 3.5e9 4.0e9 4.5e9
let fmax = 0
let broken = 0
let k = 0
while k < length(f_list)
  let fnow = f_list[k]
  alterparam fin = $&fnow
  reset
  let t_max = 5p
  if 1 / (60 * fnow) < t_max
    let t_max = 1 / (60 * fnow)
  end
  tran $&t_max 80n 0 $&t_max
  meas tran vsup avg v(vdd_dut) from=1n to=79n
  meas tran i_mc1 avg i(Vdut) from=8n to=39n
  meas tran i_mc0 avg i(Vdut) from=48n to=79n

  * clk rises per out rise, between the first and last out rise of a window
  let vth = 0.5 * vsup
  let n = length(time)
  let tt = time[1,n-1]
  let clk_high = v(clk) gt vth
  let out_high = v(out) gt vth
  let clk_rise = (clk_high[1,n-1] - clk_high[0,n-2]) gt 0.5
  let out_rise = (out_high[1,n-1] - out_high[0,n-2]) gt 0.5
  let ratio = vector(2)
  let mode = 0
  while mode < 2
    let window = (tt gt (10n + 40n * mode)) and (tt lt (39n + 40n * mode))
    let edge = out_rise * window
    let t_open = vecmin(tt * edge + (1 - edge))
    let t_close = vecmax(tt * edge)
    let span = (tt gt t_open) and (tt le t_close)
    let n_out = mean(out_rise * span) * length(tt)
    let n_clk = mean(clk_rise * span) * length(tt)
    let ratio[mode] = 0
    if n_out > 0.5
      let ratio[mode] = n_clk / n_out
    end
    let mode = mode + 1
  end
  let r3 = ratio[0]
  let r2 = ratio[1]

  if k = 1
    echo "ratio_mc1 = $&r3"
    echo "ratio_mc0 = $&r2"
  end

  if k = 0
    let power_mw = -1e3 * i_mc1 * vsup
    if i_mc0 < i_mc1
      let power_mw = -1e3 * i_mc0 * vsup
    end
    echo "power_mw = $&power_mw"
  end

  if abs(r3 - 3) > 1e-6
    let const.broken = 1
  end
  if abs(r2 - 2) > 1e-6
    let const.broken = 1
  end
  if broken = 0
    let const.fmax = fnow
  end
  destroy all
  let k = k + 1
end

let fmax_ghz = fmax / 1e9
echo "fmax_ghz = $&fmax_ghz"
