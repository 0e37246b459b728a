* ============================================================================
* carryover.inc    Extra capacitors beyond what each pulse calls for
* ============================================================================

* The decisions that load at the phase's first fall after reference rise n
* answer the phase-error pulses that start between rises n-1 and n, so the
* first ncycles rises give ncycles-1 cycles to judge. Both a late pulse after
* rise n-1 and an early pulse ending at rise n count, and the longer one sets
* the expectation. A width within 30% of a tap (2.5, 5 and 10 ns) may go either
* way and has no expectation. A sample gate above 10% of the supply counts as
* switched in, so a partial sample is never missed. A run without a single
* pulse has lost its input and counts as garbled.
let co_vdd = v(vdd)[0]
let co_vh = co_vdd/2
let co_taps = vector(3)
let co_taps[0] = 2.5e-9
let co_taps[1] = 5e-9
let co_taps[2] = 10e-9
let co_margin = 0.3
let co_pulses = 4

* reference rises
let co_ref = vector(ncycles)*0 - 1
let co_n = 0
while co_n < ncycles
  let co_k = co_n + 1
  let co_t = -1
  meas tran co_t when v($reference)=$&co_vh rise=$&co_k
  if co_t le 0
    let garbled = 1
  end
  let co_ref[co_n] = co_t
  let co_n = co_n + 1
end

let co_seen = 0
if garbled eq 0
  let co_n = 1
  while co_n < ncycles
    let co_from = co_ref[co_n-1]
    let co_to = co_ref[co_n]

    * phase-error pulses starting in the window, the longest kept
    let co_width = 0
    let co_cursor = co_from
    let co_p = 0
    while co_p < co_pulses
      let co_start = -1
      meas tran co_start when v($pulse)=$&co_vh rise=1 td=$&co_cursor
      if (co_start le 0) | (co_start ge co_to)
        let co_p = co_pulses
      else
        let co_end = -1
        meas tran co_end when v($pulse)=$&co_vh fall=1 td=$&co_start
        if co_end le co_start
          let garbled = 1
          let co_p = co_pulses
        else
          if co_end - co_start > co_width
            let co_width = co_end - co_start
          end
          let co_seen = co_seen + 1
          let co_cursor = co_end
          let co_p = co_p + 1
        end
      end
    end

    * cycle that the decisions gate, from the phase's fall to its rise
    let co_fall = -1
    let co_rise = -1
    meas tran co_fall when v($phase)=$&co_vh fall=1 td=$&co_to
    if co_fall > co_to
      meas tran co_rise when v($phase)=$&co_vh rise=1 td=$&co_fall
    end
    if (co_fall le co_to) | (co_fall ge co_to + (co_to - co_from)/2) | (co_rise le co_fall)
      let garbled = 1
    end

    * capacitors switched in against the pulse's own taps
    if garbled eq 0
      let co_used = 0
      foreach co_cap 1 2 3
        let co_s = -1
        meas tran co_s max v($sample_gate$co_cap) from=$&co_fall to=$&co_rise
        if co_s < -0.5
          let garbled = 1
        end
        let co_used = co_used + (co_s gt 0.1*co_vdd)
      end
      let co_near = 0
      let co_called = 0
      let co_i = 0
      while co_i < 3
        let co_near = co_near + (abs(co_width - co_taps[co_i]) lt co_margin*co_taps[co_i])
        let co_called = co_called + (co_width gt co_taps[co_i])
        let co_i = co_i + 1
      end
      if co_near eq 0
        let judged = judged + 1
        let carryover = carryover + (co_used gt co_called)
      end
    end
    let co_n = co_n + 1
  end
end
if co_seen < 1
  let garbled = 1
end
if garbled > 0
  echo "Error: the reference, phase or pulse does not give $&ncycles cycles to judge"
end
