Cuplin PFD reset overlap with the pump as its load
* ============================================================================
* pfd.sp    UP and DN overlap after the later input edge
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and pump bias
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
ven      en       0  {vdd}
xbias    vdd 0 en vref ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias

* ----------------------------------------------------------------------------
* Reference and feedback through 100 ohm and two inverters
* ----------------------------------------------------------------------------
vrefg    refg     0  pwl(@REF_PWL@)
vfbg     fbg      0  pwl(@FB_PWL@)
rrefg    refg     refs  100
rfbg     fbg      fbs   100
xr1p     refm  refs  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xr1n     refm  refs  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xr2p     ref   refm  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xr2n     ref   refm  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1p     fbm   fbs   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xf1n     fbm   fbs   0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xf2p     fb    fbm   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xf2n     fb    fbm   0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* PFD into the pump
* ----------------------------------------------------------------------------
xpfd     vdd 0 ref fb up upb dn dnb    pfd
xcp      vdd 0 up upb dn dnb en icp_ref out    cp
vout     out      0  {vdd/2}
cw_up    up       0  @WIRE_UP@
cw_dn    dn       0  @WIRE_DN@
* XOR input gates of the integrator's width detector, estimated
cx_up    up       0  5f
cx_dn    dn       0  5f

.tran 5p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(up) v(dn)
.endc
.end
