Cuplin integrator amplifier noise at the integrator output
* ============================================================================
* loop_ota.sp    OTA output noise with unity noise gain
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
ven      en       0  {vdd}
vvc      vc_bias  0  @VC@
xbias    vdd 0 en vc_bias ibias ibias_p icp_ref vbref vc_lo_th vc_hi_th    bias
cwn      ibias    0  60f

* ----------------------------------------------------------------------------
* OTA as a follower into the V_C filter
* ----------------------------------------------------------------------------
* C3 (112 pF) outweighs the capacitance on vg by about 1000 times, so the
* integrator's noise gain is 1 and a follower gives the same output noise. The
* input is a fixed source at V_ref, so the tap's own noise is left out here.
vin      vin      0  dc {vdd/2} ac 1
xota     vdd 0 vin out ibias out    ota
xlf      0 cp 0 vctrl vpre 0 out vc    lf
vcp      cp       0  {vdd/2}
vpre     vpre     0  {vdd/2}

.control
op
let vref_v = v(vbref)
echo "vref_v = $&vref_v"
alter vin dc = vref_v
op
let ota_out_v = v(out)
echo "ota_out_v = $&ota_out_v"
noise v(out) vin dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata @OUT@ onoise_spectrum
.endc
.end
