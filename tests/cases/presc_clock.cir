* ============================================================================
* presc_clock.cir    Behavioural prescaler with a known speed limit
* ============================================================================

* out divides clk by 3 for the first 40 ns and by 2 after. For any fin
* between break_lo and break_hi it divides by slip_mc1 and slip_mc0 more. The
* load draws i_mc1 in the first 40 ns and i_mc0 after, and swing = 0 stops out.
.param fin = 1.3e9  break_lo = 3.2e9  break_hi = 1e12  slip_mc1 = 1  slip_mc0 = 1
.param i_mc1 = 0.5m  i_mc0 = 0.4m  swing = 1

Vdut   vdd_dut  0  {vdd}
Bload  vdd_dut  0  I = time < 40n ? i_mc1 : i_mc0
Bclk   clk      0  V = {vdd/2}*(1 + sin(2*pi*fin*time))
Bslip  slip     0  V = fin > break_lo && fin < break_hi ? 1 : 0
Bout   out      0  V = {vdd/2}*(1 + swing*sin(2*pi*fin*time
+                      /(time < 40n ? 3 + slip_mc1*v(slip) : 2 + slip_mc0*v(slip)) + 0.3))
