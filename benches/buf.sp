Cuplin clock buffer testbench
* ============================================================================
* buf.sp    Buffer duty, delay, power and edges from a sine source
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vbuf  vdd_buf  0  {vdd}

* ----------------------------------------------------------------------------
* Ring output stand-in
* ----------------------------------------------------------------------------

* 1 GHz, 0.97 V common mode and 0.6 V per side, as the ring gives at tt
Vinp  srcp  0    sin(0.97 0.6 1e9 0 0 0)
Vinn  srcn  0    sin(0.97 0.6 1e9 0 0 180)
Rsp   srcp  inp  500
Rsn   srcn  inn  500

* ----------------------------------------------------------------------------
* Buffer and loads
* ----------------------------------------------------------------------------

Xbuf  vdd_buf 0 inp inn clk_out clk_div  buf

* serializer input
Cser  clk_out 0  20f
* prescaler clock input, estimate
Cpre  clk_div 0  10f

.tran 5p 28n

.control
run
.include measure/buf_edges.inc
.endc

.end
