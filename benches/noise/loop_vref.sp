Cuplin V_ref tap noise from the bias block
* ============================================================================
* loop_vref.sp    V_ref tap noise voltage
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup     vdd      0  dc {vdd} ac 1
ven      en       0  {vdd}
vvc      vc       0  @VC@
xbias    vdd 0 en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
noise v(vref) vsup dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata @OUT@ onoise_spectrum
.endc
.end
