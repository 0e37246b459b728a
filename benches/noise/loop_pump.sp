Cuplin pump and reference current noise with UP and DN on
* ============================================================================
* loop_pump.sp    Pump output noise current at V_ref
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
ven      en       0  {vdd}
vvc      vc       0  @VC@
xbias    vdd 0 en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias

* ----------------------------------------------------------------------------
* Pump with both sides on, output held at V_ref
* ----------------------------------------------------------------------------
vup      up       0  {vdd}
vupb     upb      0  0
vdn      dn       0  {vdd}
vdnb     dnb      0  0
xcp      vdd 0 up upb dn dnb en icp_ref out    cp

* The output is held by a fixed source at V_ref, found first, and its current is
* copied to a voltage by a noiseless CCVS, since .noise reads voltages only.
vhold    out      hold  dc 0
vset     hold     0     dc {vdd/2} ac 1
hsense   sense    0     vhold 1

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
alter vset dc = vref_v
op
let icp_both_ua = 1e6*i(vhold)
echo "icp_both_ua = $&icp_both_ua"
noise v(sense) vset dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata @OUT@ onoise_spectrum
.endc
.end
