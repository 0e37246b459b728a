* ============================================================================
* duty_ring.cir    Behavioural ring and buffer for the duty search
* ============================================================================

* Band b runs at f0*exp(-spacing*b) with V_C at vdd/2, and its frequency
* moves by kvc per volt of V_C around that. The sources carry the bench's
* names, so the search alters them as it does on the transistors.
.param f0 = 1.6e9  spacing = 0.06  kvc = 1.0  duty = 0.5  amp = 0.4

Vsup  vdd    0  {vdd}
Vvc   vc     0  {vdd/2}
Vb3   band3  0  0
Vb2   band2  0  0
Vb1   band1  0  0
Vb0   band0  0  0

Bcode code  0  V = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/v(vdd)
Bfreq freq  0  V = f0*exp(-spacing*v(code))*(1 + kvc*(v(vc) - v(vdd)/2))/1e9
Bclk  clk_out  0  V = v(vdd)/2 + amp*sin(2*pi*1e9*v(freq)*time) - 0.4*cos(pi*duty)
