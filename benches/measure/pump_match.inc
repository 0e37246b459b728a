* ============================================================================
* pump_match.inc    UP against DN charge of equal pulses
* ============================================================================

* Pair p holds the UP case in slot 2p and the DN case in slot 2p+1 of
* cycle_charge, each with its own cycles, and match_level and match_width
* give its output level and pulse width. The mismatch of a pair is the
* difference of the mean UP and DN charges over their mean.

* ----------------------------------------------------------------------------
* Input checks
* ----------------------------------------------------------------------------
* valid is set only by a test that passes, because ngspice takes a condition
* on a missing vector as false.
let valid = 0
let pairs = length(match_level)
if (length(match_width) eq pairs) & (cycles >= 1) & (length(cycle_charge) eq 2*pairs*cycles)
  let valid = 1
else
  echo "Error: the match runs do not hold $&cycles charges for the UP and the DN case of each pair"
end

* ----------------------------------------------------------------------------
* Mean charges
* ----------------------------------------------------------------------------
* signs is set only when both charges are readable and of the right sign.
let match_up = 0*vector(pairs)
let match_dn = 0*vector(pairs)
let pair = 0
while (valid = 1) & (pair < pairs)
  let k = 0
  while k < cycles
    let match_up[pair] = match_up[pair] + cycle_charge[2*pair*cycles + k]/cycles
    let match_dn[pair] = match_dn[pair] - cycle_charge[(2*pair + 1)*cycles + k]/cycles
    let k = k + 1
  end
  let signs = 0
  if (match_up[pair] > 0) & (match_dn[pair] > 0)
    let signs = 1
  end
  if signs = 0
    echo "Error: pump pair $&pair has a charge of no size or the wrong sign"
    let valid = 0
  end
  let pair = pair + 1
end

* ----------------------------------------------------------------------------
* Mismatch of each pair
* ----------------------------------------------------------------------------
let mismatch_max = 0
let pair = 0
while (valid = 1) & (pair < pairs)
  let up_fc    = match_up[pair]*1e15
  let dn_fc    = match_dn[pair]*1e15
  let mismatch = 200*abs(up_fc - dn_fc)/(up_fc + dn_fc)
  if mismatch > mismatch_max
    let mismatch_max = mismatch
  end
  let width_ps = match_width[pair]*1e12
  let level_v  = match_level[pair]
  echo "pump pulses $&width_ps ps at $&level_v V: UP $&up_fc fC, DN $&dn_fc fC, $&mismatch %"
  let pair = pair + 1
end

* ----------------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------------
if valid = 1
  echo "pulse_mismatch_pct_max = $&mismatch_max"
else
  echo "Error: the match runs are incomplete, so no match figure is printed"
end
