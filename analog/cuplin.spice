* ============================================================================
* cuplin.spice    Cuplin PLL top level, analog blocks
* ============================================================================

.subckt cuplin vdd vss ref en cpen preset nsel2 nsel1 nsel0 band3 band2 band1 band0
+ clk_out vc_lo vc_hi fb_out perr

* ----------------------------------------------------------------------------
* Bias and references
* ----------------------------------------------------------------------------
xbias   vdd vss en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th             bias

* ----------------------------------------------------------------------------
* Fine loop
* ----------------------------------------------------------------------------
xpfd    vdd vss ref fb up upb dn dnb                                          pfd
xcp     vdd vss up upb dn dnb cpen icp_ref cp_out                             cp
xlf     vss cp_out c2 vctrl vref preset vc_int vc                             lf

* ----------------------------------------------------------------------------
* Coarse loop
* ----------------------------------------------------------------------------
xscint  vdd vss ref up dn c2 vref ibias_n preset vc_int perr                  scint
xvcwin  vdd vss ref vc_int vc_lo_th vc_hi_th vc_lo vc_hi                      vcwin

* ----------------------------------------------------------------------------
* Oscillator, buffer and divider
* ----------------------------------------------------------------------------
xvco    vdd vss vctrl vc band3 band2 band1 band0 outp outn                    vco
xbuf    vdd vss outp outn clk_out clk_div                                     buf
xpresc  vdd vss clk_div mc presc_out                                          presc
xdiv    vdd vss presc_out nsel2 nsel1 nsel0 mc fb                             div

* ----------------------------------------------------------------------------
* Divided clock to the logic
* ----------------------------------------------------------------------------
XMPFB1  fbb     fb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum input beside the PFD's own fb load
XMNFB1  fbb     fb    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFB2  fb_out  fbb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 14 counter clock pins and their route, about 70 fF
XMNFB2  fb_out  fbb   vss  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
cw_ref    ref      vss  10f    $ wire: 50 um to PFD, integrator clocks, comparators
cw_fb     fb       vss  8f     $ wire: 40 um from divider to PFD
cw_up     up       vss  6f     $ wire: 30 um to pump and XOR
cw_dn     dn       vss  6f     $ wire: 30 um to pump and XOR
cw_vctrl  vctrl    vss  10f    $ wire: 50 um filter to oscillator tails
cw_vc     vc       vss  10f    $ wire: 50 um filter to oscillator tails
cw_div    clk_div  vss  4f     $ wire: 20 um buffer to prescaler
cw_fbo    fb_out   vss  4f     $ wire: 20 um buffer to pin
cw_perr   perr     vss  10f    $ wire: 50 um integrator to pin

.ends cuplin
