Cuplin closed loop on transistors, ten reference cycles
* ============================================================================
* closed.sp    Whole transistor loop from the settled state
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/scint.spice
.include @ROOT@/analog/cuplin.spice

* ----------------------------------------------------------------------------
* Supply, controls, reference
* ----------------------------------------------------------------------------
vsup    vdd      0  {vdd}
ven     en       0  {vdd}
vcpen   cpen     0  @CPEN@
vpre    preset   0  0
vnsel2  nsel2    0  @NSEL2@
vnsel1  nsel1    0  @NSEL1@
vnsel0  nsel0    0  @NSEL0@
vband3  band3    0  @BAND3@
vband2  band2    0  @BAND2@
vband1  band1    0  @BAND1@
vband0  band0    0  @BAND0@
vrefclk ref_src  0  pwl(@REF_PWL@)
rref    ref_src  ref  100

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
xdut    vdd 0 ref en cpen preset nsel2 nsel1 nsel0 band3 band2 band1 band0
+       clk_out vc_lo vc_hi fb_out perr                            cuplin
cout    clk_out  0  20f

* Held controls for the open-loop pilots, empty otherwise
@HOLD@

* ----------------------------------------------------------------------------
* Logic inputs and their route
* ----------------------------------------------------------------------------
* Pin loads are the rise capacitances of sky130_fd_sc_hd__dfrtp_1 in the kit's
* tt Liberty (CLK 1.871 fF, D 2.006 fF). Each route is 200 um at 0.2 fF/um.
cfb_pins    fb_out  0  26.2f    $ 14 CLK pins, the counter's divided-clock side
cfb_route   fb_out  0  40f
cperr_pin   perr    0  2.01f    $ one D pin, the flag's register
cperr_route perr    0  40f

* The TSPC divider's dynamic nodes leave the operating point singular at ff,
* -40 C. A 10 Gohm shunt on every node lets source stepping converge and
* draws under 0.2 nA.
.options rshunt=1e10
.ic @IC@
.tran 5p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(ref) v(xdut.fb) v(clk_out) v(xdut.vctrl) v(xdut.vc) i(vsup) @PROBES@
.endc
.end
