* ============================================================================
* phase_step.cir    Exponential step on C3 and a phi2 pulse
* ============================================================================

* vc3 steps by amp from t0 with time constant tau. ph2 goes high at rise for
* width, 50% to 50%, and repeats every 20 ns. With start_high it is also
* high for the first 2 ns.
.param amp = 0.2m  t0 = 5n  tau = 2n  rise = 11n  width = 9n  start_high = 0

Vdd   vdd  0  {vdd}
Bvc3  vc3  0  V = {amp}*(1 - exp(-max(time - {t0}, 0)/{tau}))
Vpp   pp   0  pulse(0 {vdd} {rise - 10p} 20p 20p {width - 20p} 20n)
Bph2  ph2  0  V = max(v(pp), {start_high*vdd}*(time < 2n ? 1 : 0))
