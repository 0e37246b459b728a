* ============================================================================
* cuplin.spice    Cuplin PLL top level, analog blocks
* ============================================================================

.subckt cuplin vdd vss ref en cpen preset nsel2 nsel1 nsel0 band3 band2 band1 band0
+ clk_out vc_lo vc_hi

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
xscint  vdd vss ref up dn c2 vref ibias_n preset vc_int                       scint
xvcwin  vdd vss ref vc_int vc_lo_th vc_hi_th vc_lo vc_hi                      vcwin

* ----------------------------------------------------------------------------
* Oscillator, buffer and divider
* ----------------------------------------------------------------------------
xvco    vdd vss vctrl vc band3 band2 band1 band0 outp outn                    vco
xbuf    vdd vss outp outn clk_out clk_div                                     buf
xpresc  vdd vss clk_div mc presc_out                                          presc
xdiv    vdd vss presc_out nsel2 nsel1 nsel0 mc fb                             div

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

.ends cuplin
