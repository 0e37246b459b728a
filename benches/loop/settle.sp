Cuplin settling run with behavioural oscillator and divider
* ============================================================================
* settle.sp    Transistor loop core, fitted oscillator and divider
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/scint.spice

* ----------------------------------------------------------------------------
* Supply, controls, reference
* ----------------------------------------------------------------------------
vsup    vdd      0  {vdd}
ven     en       0  {vdd}
vcpen   cpen     0  @CPEN@
vpre    preset   0  0
vrefclk ref_src  0  pulse(0 {vdd} @REFDELAY@ 100p 100p 9.9n 20n)
rref    ref_src  ref  100

* ----------------------------------------------------------------------------
* Loop core on transistors
* ----------------------------------------------------------------------------
xbias   vdd 0 en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias
xpfd    vdd 0 ref fb up upb dn dnb                                 pfd
xcp     vdd 0 up upb dn dnb cpen icp_ref cp_out                    cp
xlf     0 cp_out c2 vctrl vref preset vc_int vc                    lf
xscint  vdd 0 ref up dn c2 vref ibias_n preset vc_int perr         scint
xvcwin  vdd 0 ref vc_int vc_lo_th vc_hi_th vc_lo vc_hi             vcwin
cw_vc   vc       0  10f
cw_vct  vctrl    0  10f
cvco    vctrl    0  @CIN_FINE@
cvcoc   vc       0  @CIN_COARSE@
cperr   perr     0  52f    $ top-level wire, route and flip-flop pin

* ----------------------------------------------------------------------------
* Oscillator and divider, fitted at this corner
* ----------------------------------------------------------------------------
* The phase node holds the divided clock's deviation from the nominal
* reference in cycles, so its value stays small and keeps full precision.
bphase  0 phase  i = ((@F0@) + (@KOF@)*(v(vctrl)-(@VCTRL0@)) + (@KOC@)*(v(vc)-(@VC0@)) - (@FLOCK@))/(@N@)
cphase  phase 0  1
rphase  phase 0  1e12
bfb     fb_src 0 v = {vdd}*0.5*(1 + tanh(30*sin(2*pi*(@FREF@*time + v(phase)))))
rfb     fb_src fb  100

.ic v(phase)=@PHASE0@ @IC@
.tran 20p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(ref) v(fb) v(vctrl) v(vc) v(vc_int) v(c2) v(cp_out) v(xscint.vg) v(xscint.xsw.en1) v(xscint.xsw.en2) v(xscint.xsw.en3) v(up) v(dn)
.endc
.end
