* ============================================================================
* sample_dump.cir    Extra capacitor gates with planted pairing faults
* ============================================================================

* Cycle c starts 0.3 ns after 20c ns: ph1 samples from 0.5 ns, ph2 dumps
* from 10 ns to 19.6 ns. Capacitor 1 is used every cycle, 2 in odd cycles,
* 3 never. In cycle drop_sample (drop_dump) capacitor fault_cap loses its
* sample (dump) pulse, in cycle runt its dump stops at half the supply, and
* in cycle tail capacitor 3 dumps for 0.6 ns just after ph2 falls.
.param drop_sample = -1  drop_dump = -1  runt = -1  tail = -1  fault_cap = 1
.param start_high = 0  swing = 1

Vdd   vdd  0  {vdd}
Vp1   ph1  0  pulse(0 {vdd} 0.5n 50p 50p 8.5n 20n)
Vp2   pp   0  pulse(0 {swing*vdd} 10n 50p 50p 9.5n 20n)
Vtl   tl   0  pulse(0 {vdd} 19.6n 50p 50p 0.45n 20n)
Bph2  ph2  0  V = max(v(pp), {start_high*vdd}*(time < 2n ? 1 : 0))
Bcyc  cyc  0  V = floor((time - 0.3n)/20n)    $ compared within 0.5, as a node voltage is not exact

Bg11  g11  0  V = v(ph1)*((abs(v(cyc) - {drop_sample}) < 0.5) && ({fault_cap} == 1) ? 0 : 1)
Bg12  g12  0  V = v(ph1)*(abs(v(cyc) - 2*floor(v(cyc)/2 + 0.25) - 1) < 0.5)*((abs(v(cyc) - {drop_sample}) < 0.5) && ({fault_cap} == 2) ? 0 : 1)
Bg13  g13  0  V = 0
Bg21  g21  0  V = v(ph2)*((abs(v(cyc) - {drop_dump}) < 0.5) && ({fault_cap} == 1) ? 0 : 1)*((abs(v(cyc) - {runt}) < 0.5) && ({fault_cap} == 1) ? 0.5 : 1)
Bg22  g22  0  V = v(ph2)*(abs(v(cyc) - 2*floor(v(cyc)/2 + 0.25) - 1) < 0.5)*((abs(v(cyc) - {drop_dump}) < 0.5) && ({fault_cap} == 2) ? 0 : 1)*((abs(v(cyc) - {runt}) < 0.5) && ({fault_cap} == 2) ? 0.5 : 1)
Bg23  g23  0  V = v(tl)*((abs(v(cyc) - {tail}) < 0.5) ? 1 : 0)
