Cuplin output duty cycle testbench
* ============================================================================
* duty.sp    Ring and buffer duty cycle at 1.0 GHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

Vsup   vdd    0  {vdd}
Vvctrl vctrl  0  {vdd/2}
Vvc    vc     0  {vdd/2}
Vb3    band3  0  0
Vb2    band2  0  0
Vb1    band1  0  0
Vb0    band0  0  0
Vmc    mc     0  {vdd}

* ----------------------------------------------------------------------------
* Ring, buffer and loads
* ----------------------------------------------------------------------------

Xvco  vdd 0 vctrl vc band3 band2 band1 band0 ringp ringn  vco
Xbuf  vdd 0 ringp ringn clk_out clk_div  buf
Xpre  vdd 0 clk_div mc presc_out  presc

* serializer input
Cser  clk_out   0  20f
* counter clock input, estimate
Cdiv  presc_out 0  5f

* The ring is released from an unbalanced state, otherwise it can rest at its
* symmetric operating point for the whole run.
.ic v(ringp)=1.4 v(ringn)=0.6

.control
set noaskquit

* ----------------------------------------------------------------------------
* Band and coarse control for 1.0 GHz
* ----------------------------------------------------------------------------
.include measure/duty_search.inc

* ----------------------------------------------------------------------------
* Duty cycle at the found point
* ----------------------------------------------------------------------------
if failed = 0
  alter vvc dc = $&vc_now
  tran 5p 28n
  .include measure/duty_cycle.inc
else
  echo "The search found no 1 GHz point, so no duty cycle is printed."
end
.endc

.end
