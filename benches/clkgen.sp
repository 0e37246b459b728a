clkgen bench: non-overlap and duty
* ============================================================================
* clkgen.sp    Two-phase clock non-overlap and duty cycle
* ============================================================================

* supplies
Vdd   vdd   0  {vdd}
Vss   vss   0  0

* 50 MHz reference through 150 ohm with 80 ps edges
Vref  src   0  pulse(0 {vdd} 1n 80p 80p 9.92n 20n)
Rref  src   ref 150

XDUT  vdd vss ref ph1 ph1b ph2 ph2b clkgen

* switch gates and gating logic in scsw, plus 50 um of wire each (estimate)
Cph1  ph1   0  40f
Cp1b  ph1b  0  30f
Cph2  ph2   0  40f
Cp2b  ph2b  0  30f

.tran 5p 101n

.control
run
let vh = v(vdd)[0]/2
meas tran gap12 trig v(ph1) val=$&vh fall=3 targ v(ph2) val=$&vh rise=3
meas tran gap21 trig v(ph2) val=$&vh fall=3 targ v(ph1) val=$&vh rise=3
meas tran hi1   trig v(ph1) val=$&vh rise=3 targ v(ph1) val=$&vh fall=3
meas tran per1  trig v(ph1) val=$&vh rise=3 targ v(ph1) val=$&vh rise=4
meas tran lag1  trig v(ref) val=$&vh rise=3 targ v(ph1) val=$&vh rise=3
meas tran lag2  trig v(ref) val=$&vh rise=3 targ v(ph2) val=$&vh fall=3
let nonoverlap = 1e9*gap12
if gap21 < gap12
  let nonoverlap = 1e9*gap21
end
let duty = 100*hi1/per1
let ph1_lag = lag1*1e9
let ph2_fall = lag2*1e9
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
echo "nonoverlap_ns = $&nonoverlap"
echo "gap_ph1_ph2_ns = $&gap12_ns"
echo "gap_ph2_ph1_ns = $&gap21_ns"
echo "duty_ph1_pct = $&duty"
echo "ph1_rise_after_ref_ns = $&ph1_lag"
echo "ph2_fall_after_ref_ns = $&ph2_fall"
.endc
.end
