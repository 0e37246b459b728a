* ============================================================================
* clock_phases.cir    Two-phase clock with known gaps
* ============================================================================

* ph1 rises lag after each reference edge and stays high for high1. ph2
* starts high, falls gap21 before ph1 rises and rises gap12 after ph1 falls.
.param lag = 0.3n  high1 = 8n  gap12 = 0.5n  gap21 = 0.8n

Vdd   vdd  0  {vdd}
Vref  ref  0  pulse(0 {vdd} 1n 10p 10p 9.99n 20n)
Vph1  ph1  0  pulse(0 {vdd} {1n + lag} 10p 10p {high1 - 10p} 20n)
Vph2  ph2  0  pulse({vdd} 0 {1n + lag - gap21} 10p 10p {gap21 + high1 + gap12 - 10p} 20n)
.tran 5p 101n
