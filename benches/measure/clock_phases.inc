* ============================================================================
* clock_phases.inc    Non-overlap, duty and lag of the two phases
* ============================================================================

let vh = v(vdd)[0]/2
meas tran gap12 trig v(ph1) val=$&vh fall=3 targ v(ph2) val=$&vh rise=3
meas tran gap21 trig v(ph2) val=$&vh fall=3 targ v(ph1) val=$&vh rise=3
meas tran hi1   trig v(ph1) val=$&vh rise=3 targ v(ph1) val=$&vh fall=3
meas tran hi2   trig v(ph2) val=$&vh rise=3 targ v(ph2) val=$&vh fall=4
meas tran per1  trig v(ph1) val=$&vh rise=3 targ v(ph1) val=$&vh rise=4
meas tran lag1  trig v(ref) val=$&vh rise=3 targ v(ph1) val=$&vh rise=3
meas tran lag2  trig v(ref) val=$&vh rise=3 targ v(ph2) val=$&vh fall=3
let nonoverlap = 1e9*gap12
if gap21 < gap12
  let nonoverlap = 1e9*gap21
end
let duty = 100*hi1/per1
let ph2_high = hi2*1e9
let ph1_lag = lag1*1e9
let ph2_fall = lag2*1e9
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
echo "nonoverlap_ns = $&nonoverlap"
echo "gap_ph1_ph2_ns = $&gap12_ns"
echo "gap_ph2_ph1_ns = $&gap21_ns"
echo "duty_ph1_pct = $&duty"
echo "ph2_high_ns = $&ph2_high"
echo "ph1_rise_after_ref_ns = $&ph1_lag"
echo "ph2_fall_after_ref_ns = $&ph2_fall"
