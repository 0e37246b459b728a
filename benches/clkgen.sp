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
.include measure/clock_phases.inc
.endc
.end
