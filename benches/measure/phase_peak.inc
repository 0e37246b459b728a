* ============================================================================
* phase_peak.inc    Frequency of the highest impedance phase
* ============================================================================

let kmax = 0
let k = 0
while k < length(zph)
  if zph[k] > zph[kmax]
    let kmax = k
  end
  let k = k + 1
end
let f_ph_max = real(fvec[kmax])
