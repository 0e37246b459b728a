* ============================================================================
* lf.spice    Third-order fine filter and V_C low-pass
* ============================================================================

.subckt lf vss cp_out c2 vctrl vpre preset vc_int vc

* ----------------------------------------------------------------------------
* Fine filter
* ----------------------------------------------------------------------------
XC1    cp_out  vss    sky130_fd_pr__cap_mim_m3_1  w=27.2  l=27.2    $ 1.47 pF, C2/30
XR2    cp_out  c2     vss  sky130_fd_pr__res_high_po  w=0.69  l=58.9  $ 28.5 kohm, bandwidth of 1.5 MHz or more with the lock point on the high window threshold
XC2    c2      vss    sky130_fd_pr__cap_mim_m3_1  w=147.8 l=147.8   $ 43.8 pF, zero under fc/8 at ff
XR4    cp_out  vctrl  vss  sky130_fd_pr__res_high_po  w=0.69  l=42.1  $ 20 kohm, third pole above 10 fc at ss
XC4    vctrl   vss    sky130_fd_pr__cap_mim_m3_1  w=8.5   l=8.5     $ 0.15 pF, VCO gates and wire add about 25 fF

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
XMpc   cp_out  preset vpre  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpv   vctrl   preset vpre  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* V_C low-pass
* ----------------------------------------------------------------------------
XRvc   vc_int  vc     vss  sky130_fd_pr__res_high_po  w=0.69  l=20.1  $ 10 kohm
XCvc   vc      vss    sky130_fd_pr__cap_mim_m3_1  w=173.1 l=173.1   $ 60 pF, pole under fc/4 at ff

.ends lf
