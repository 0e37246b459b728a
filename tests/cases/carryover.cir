* ============================================================================
* carryover.cir    Phase-error pulses and extra capacitor gates by cycle
* ============================================================================

* The reference rises at 1 ns + 20k ns and ph2 falls 0.4 ns later, which
* starts cycle k. Late pulse k starts 0.1 ns after rise k and lasts late_k ns,
* early pulse k ends 0.3 ns after rise k and lasts early_k ns. In cycle k the
* sample gates of capacitors 1 to used_k go high from 0.5 to 9.5 ns after the
* rise, gate 3 reaching only partial of the supply. With flat set there is no
* pulse at all.
.param late0 = 12.3  late1 = 1.3  late2 = 12.3  late3 = 1.3  late4 = 12.3
.param early1 = 0  early2 = 0  early3 = 0  early4 = 0
.param used1 = 3  used2 = 0  used3 = 3  used4 = 0
.param partial = 1  flat = 0

Vdd   vdd  0  {vdd}
Vref  ref  0  pulse(0 {vdd} 0.975n 50p 50p 9.95n 20n)
Vph2  ph2  0  pulse(0 {vdd} 11.375n 50p 50p 9.95n 20n)
Vph1  ph1  0  pulse(0 {vdd} 1.475n 50p 50p 8.95n 20n)
Bcyc  cyc  0  V = floor((time - 1.4n)/20n)   $ compared within 0.5, as a node voltage is not exact
Bk    k    0  V = floor((time - 1n)/20n)
Bpos  pos  0  V = (time - 1n)*1e9 - 20*v(k)
Bke   ke   0  V = floor((time - 1.3n)/20n)
Bpose pose 0  V = (time - 1.3n)*1e9 - 20*v(ke)

* widths of the pulses of the present rise (late) and of the next one (early)
Blate late 0  V = abs(v(k)) < 0.5 ? {late0} : abs(v(k) - 1) < 0.5 ? {late1} : abs(v(k) - 2) < 0.5 ? {late2} :
+                 abs(v(k) - 3) < 0.5 ? {late3} : abs(v(k) - 4) < 0.5 ? {late4} : 0
Bearl earl 0  V = abs(v(ke)) < 0.5 ? {early1} : abs(v(ke) - 1) < 0.5 ? {early2} : abs(v(ke) - 2) < 0.5 ? {early3} :
+                 abs(v(ke) - 3) < 0.5 ? {early4} : 0
Bxo   xo   0  V = {flat} < 0.5 && ((v(pos) > 0.1 && v(pos) < 0.1 + v(late)) || v(pose) > 20 - v(earl)) ? {vdd} : 0

Bused used 0 V = (abs(v(cyc) - 1) < 0.5 ? {used1} : abs(v(cyc) - 2) < 0.5 ? {used2} : abs(v(cyc) - 3) < 0.5 ? {used3} :
+                 abs(v(cyc) - 4) < 0.5 ? {used4} : 0)
Bg11  g11  0  V = v(ph1)*(v(used) > 0.5)
Bg12  g12  0  V = v(ph1)*(v(used) > 1.5)
Bg13  g13  0  V = v(ph1)*(v(used) > 2.5)*{partial}
