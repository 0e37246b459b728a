* ============================================================================
* window_outputs.cir    Window comparator outputs with one wrong level
* ============================================================================

* Level k runs from 5 ns + 40 ns k. The even levels of the first twelve
* set vc_hi and the even levels of the last twelve set vc_lo, as the
* window does, except level wrong, whose two outputs are inverted.
.param wrong = -1

Vdd    vdd    0  {vdd}
Blevel level  0  V = floor((time - 5n)/40n)
Bhi    vc_hi  0  V = {vdd}*(v(level) == wrong ? 1 - (v(level) < 12)*(floor(v(level)/2)*2 == v(level))
+                                         : (v(level) < 12)*(floor(v(level)/2)*2 == v(level)))
Blo    vc_lo  0  V = {vdd}*(v(level) == wrong ? 1 - (v(level) >= 12)*(floor(v(level)/2)*2 == v(level))
+                                         : (v(level) >= 12)*(floor(v(level)/2)*2 == v(level)))
