* ============================================================================
* ring_clock.cir    Differential clock of known frequency and duty
* ============================================================================

* The clock runs at freq_early until t_change and at freq after it. The
* difference outp - outn is positive for a share duty of each period, and
* amp = 0 leaves it without a crossing.
.param freq = 1e9  freq_early = 1e9  t_change = 0  duty = 0.5  amp = 0.4

Bp  outp  0  V = 0.9 + amp*sin(time < t_change ? 2*pi*freq_early*time
+                : 2*pi*(freq_early*t_change + freq*(time - t_change))) - 0.4*cos(pi*duty)
Vn  outn  0  0.9
