* ============================================================================
* dummy_nodes.cir    Pump output and dummy node with known departures
* ============================================================================

* out holds 0.9 V. dum follows it but for a dip of depth dip from 45 to 55 ns
* and a rise of height rise from 70 to 75 ns, both inside the measured cycles.
* early adds a dip of 0.5 V from 5 to 10 ns, in the settling cycle.
.param dip = 80m  rise = 30m  early = 0

Vout   out  0  0.9
Vdum   dum  0  pwl(0 0.9  5n 0.9  5.1n {0.9-early}  10n {0.9-early}  10.1n 0.9
+                  45n 0.9  45.1n {0.9-dip}  55n {0.9-dip}  55.1n 0.9
+                  70n 0.9  70.1n {0.9+rise}  75n {0.9+rise}  75.1n 0.9  100n 0.9)
