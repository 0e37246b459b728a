* ============================================================================
* lf.spice    Third-order fine filter and V_C low-pass
* ============================================================================

.subckt lf vss cp_out c2 vctrl vpre preset vc_int vc

* ----------------------------------------------------------------------------
* Fine filter
* ----------------------------------------------------------------------------
XC1    cp_out  vss    sky130_fd_pr__cap_mim_m3_1  w=26.5  l=26.5    $ 1.4 pF, C2/30
XR2    cp_out  c2     vss  sky130_fd_pr__res_high_po  w=0.69  l=51.2  $ 24.8 kohm, bandwidth near 2 MHz with the floored ring's Kof
XC2    c2      vss    sky130_fd_pr__cap_mim_m3_1  w=144.2 l=144.2   $ 41.7 pF, keeps R2C2 and the zero
XR4    cp_out  vctrl  vss  sky130_fd_pr__res_high_po  w=0.69  l=126.3 $ 60 kohm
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
XCvc   vc      vss    sky130_fd_pr__cap_mim_m3_1  w=158   l=158     $ 50 pF, pole near 0.3 MHz

.ends lf
