* ============================================================================
* sample_dump.inc    Extra capacitors that sample without dumping
* ============================================================================

* A cycle runs from one fall of the phase to the next. Its dump gates are
* read until 2 ns after that next fall, so a dump that slips past the end of
* phi2 still counts. A gate that stops between 10% and 90% of the supply is
* neither in use nor idle, and counts as unpaired.
let sd_vdd = v(vdd)[0]
let sd_vh = sd_vdd/2

* falls of the phase, and the rise after each
let sd_fall = vector(ncycles + 1)*0 - 1
let sd_rise = vector(ncycles)*0 - 1
let sd_k = 0
while sd_k le ncycles
  let sd_n = sd_k + 1
  let sd_t = -1
  meas tran sd_t when v($phase)=$&sd_vh fall=$&sd_n
  let sd_fall[sd_k] = sd_t
  if (sd_k < ncycles) & (sd_t > 0)
    let sd_td = sd_t
    let sd_t = -1
    meas tran sd_t when v($phase)=$&sd_vh rise=1 td=$&sd_td
    let sd_rise[sd_k] = sd_t
  end
  let sd_k = sd_k + 1
end

* every fall found, and each rise between its two falls
let sd_ok = 1
let sd_k = 0
while sd_k < ncycles
  if (sd_fall[sd_k] le 0) | (sd_rise[sd_k] le sd_fall[sd_k]) | (sd_fall[sd_k+1] le sd_rise[sd_k])
    let sd_ok = 0
  end
  let sd_k = sd_k + 1
end

if sd_ok eq 0
  let broken = 1
  echo "Error: the clock phase does not give $&ncycles whole cycles"
else
  * gate levels, cycle by cycle
  let sd_i = 0
  while sd_i < ncycles
    let sd_from = sd_fall[sd_i]
    let sd_mid = sd_rise[sd_i]
    let sd_to = sd_fall[sd_i+1] + 2e-9
    foreach sd_cap 1 2 3
      let sd_s = -1
      let sd_d = -1
      meas tran sd_s max v($sample_gate$sd_cap) from=$&sd_from to=$&sd_mid
      meas tran sd_d max v($dump_gate$sd_cap) from=$&sd_mid to=$&sd_to
      let sd_s_on = sd_s gt 0.9*sd_vdd
      let sd_s_off = (sd_s lt 0.1*sd_vdd) & (sd_s gt -1)
      let sd_d_on = sd_d gt 0.9*sd_vdd
      let sd_d_off = (sd_d lt 0.1*sd_vdd) & (sd_d gt -1)
      let sd_pair = (sd_s_on & sd_d_on) | (sd_s_off & sd_d_off)
      let unpaired = unpaired + 1 - sd_pair
      let used = used + (sd_s_on & sd_d_on)
    end
    let sd_i = sd_i + 1
  end
end
