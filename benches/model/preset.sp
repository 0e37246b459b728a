Cuplin preset levels after the bias is enabled
* ============================================================================
* preset.sp    Analog top less its ring chain, en rising at preset
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/scint.spice

* ----------------------------------------------------------------------------
* Analog top less the oscillator, buffer, prescaler and divider
* ----------------------------------------------------------------------------
@CORE@

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The held reference and divided clock leave the PFD idle, so the pump and the
* integrator's extra capacitors stay still (Design failures, note 9.12).
vsup     vdd      0  {vdd}
ven      en       0  pwl(0 0 @T_EN@ 0 @T_EN_END@ {vdd})
vcpen    cpen     0  0
vpre     preset   0  {vdd}
vrefclk  ref_src  0  0
rref     ref_src  ref  100
vfb      fb_src   0  0
rfb      fb_src   fb   100
xtop     vdd 0 ref en cpen preset fb    preset_core

* The preset switches pass the supply only to a threshold below it, so the
* filter's level after a long time with en low is set by leakage. It starts at
* the supply, the most charge that it can hold.
.options rshunt=1e10
.ic v(xtop.cp_out)={vdd} v(xtop.c2)={vdd} v(xtop.vctrl)={vdd}
.tran 1n @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(xtop.vref) v(xtop.vc_lo_th) v(xtop.vc_hi_th) v(xtop.cp_out) v(xtop.c2) v(xtop.vctrl) v(xtop.vc_int) v(xtop.vc)
.endc
.end
