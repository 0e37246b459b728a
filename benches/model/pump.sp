Cuplin pump currents and reference ladder from the bias block
* ============================================================================
* pump.sp    Pump currents over output and V_C, V_ref, thresholds
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
ven      en       0  {vdd}
vvc      vc_src   0  {vdd/2}
rvc      vc_src   vc  10k         $ R_vc
xbias    vdd 0 en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias

* ----------------------------------------------------------------------------
* Pump held on one side, output swept
* ----------------------------------------------------------------------------
vup      up       0  {vdd}
vupb     upb      0  0
vdn      dn       0  0
vdnb     dnb      0  {vdd}
xcp      vdd 0 up upb dn dnb en icp_ref out    cp
vout     out      0  {vdd/2}

.control
op
let vref_v     = v(vref)
let vc_lo_th_v = v(vc_lo_th)
let vc_hi_th_v = v(vc_hi_th)
echo "vref_v = $&vref_v"
echo "vc_lo_th_v = $&vc_lo_th_v"
echo "vc_hi_th_v = $&vc_hi_th_v"

* V_C and the output at V_ref
alter vvc dc = vref_v
alter vout dc = vref_v

* UP on, then DN on: output swept, then V_C swept
dc vout 0 @STOP@ @STEP@
wrdata @OUT@_up i(vout)
dc vvc @VC_LO@ @VC_HI@ @VC_STEP@
wrdata @OUT@_vc_up i(vout)
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
dc vout 0 @STOP@ @STEP@
wrdata @OUT@_dn i(vout)
dc vvc @VC_LO@ @VC_HI@ @VC_STEP@
wrdata @OUT@_vc_dn i(vout)
.endc
.end
