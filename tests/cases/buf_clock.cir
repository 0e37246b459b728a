* ============================================================================
* buf_clock.cir    Buffer outputs of known duty, delay and edges
* ============================================================================

* The input difference rises through zero 0.2 ns after every whole
* nanosecond. clk_out crosses mid-supply delay after it, and its 10 to 90%
* edges last 0.8 of rise and of fall. Both outputs are high for their duty.
.param delay = 120p  rise = 50p  fall = 75p  duty_out = 0.46  duty_div = 0.55
.param iload = 1m  out_high = {vdd}

Vbuf  vdd_buf  0  {vdd}
Rbuf  vdd_buf  0  {vdd/iload}

Vinp  inp  0  sin(0.85 0.5 1e9 0 0 -72)
Vinn  inn  0  sin(0.85 0.5 1e9 0 0 108)

Vout  clk_out  0  pulse(0 {out_high} {0.2n + delay - rise/2} {rise} {fall}
+                       {duty_out*1n - rise/2 - fall/2} 1n)
Vdiv  clk_div  0  pulse(0 {vdd} {0.2n + delay - rise/2} {rise} {fall}
+                       {duty_div*1n - rise/2 - fall/2} 1n)
.tran 5p 28n
