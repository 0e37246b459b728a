* ============================================================================
* phase_settling.inc    Step still to come when phi2 ends
* ============================================================================

* The dump is read one phi2 length after t_dump, the length being the first
* whole high pulse of ph2. Each read is preset to an impossible value, as a
* failed meas keeps the old one.
let vh = v(vdd)[0]/2
let ph2_up = -1
let ph2_down = -1
meas tran ph2_up when v(ph2)=$&vh rise=1
if ph2_up > 0
  meas tran ph2_down when v(ph2)=$&vh fall=1 td=$&ph2_up
end
let t_end = t_dump + ph2_down - ph2_up
if (ph2_up le 0) | (ph2_down le ph2_up)
  echo "Error: no whole phi2 pulse in the run"
else
  if t_end ge t_rest
    echo "Error: phi2 ends after the settled read"
  else
    meas tran vc3_before find vc3 at=$&t_dump
    meas tran vc3_end find vc3 at=$&t_end
    meas tran vc3_rest find vc3 at=$&t_rest
    if vc3_rest eq vc3_before
      echo "Error: no step on the integrating capacitor"
    else
      let ph2_high_ns = 1e9*(ph2_down - ph2_up)
      let settle_ph2_pct = 100*abs((vc3_rest - vc3_end)/(vc3_rest - vc3_before))
      echo "ph2_high_ns = $&ph2_high_ns"
      echo "settle_ph2_pct = $&settle_ph2_pct"
    end
  end
end
