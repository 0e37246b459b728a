Cuplin oscillator chain at one tuning point
* ============================================================================
* chain.sp    Oscillator, buffer and divider, open loop
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and tuning
* ----------------------------------------------------------------------------
vsup    vdd      0  {vdd}
vctrl   vctrl    0  @VCTRL@
vvc     vc       0  @VC@
vband3  band3    0  @BAND3@
vband2  band2    0  @BAND2@
vband1  band1    0  @BAND1@
vband0  band0    0  @BAND0@
vnsel2  nsel2    0  @NSEL2@
vnsel1  nsel1    0  @NSEL1@
vnsel0  nsel0    0  @NSEL0@

* ----------------------------------------------------------------------------
* Chain, loaded as in the loop
* ----------------------------------------------------------------------------
xvco    vdd 0 vctrl vc band3 band2 band1 band0 outp outn   vco
xbuf    vdd 0 outp outn clk_out clk_div                    buf
xpresc  vdd 0 clk_div mc presc_out                         presc
xdiv    vdd 0 presc_out nsel2 nsel1 nsel0 mc fb            div
cout    clk_out  0  20f
cw_div  clk_div  0  4f
cfb     fb       0  8f

* The TSPC divider's dynamic nodes leave the operating point singular at ff,
* -40 C. A 10 Gohm shunt on every node lets source stepping converge and
* draws under 0.2 nA.
.options rshunt=1e10
* A cold run starts the ring nodes apart, which starts the ring and helps the
* operating point. A warm run starts from the last instant of a steady run,
* because the off band plates take about 100 ns at ss to settle after start-up.
.ic @IC@
.tran 5p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(clk_out) v(fb)
let last = length(time) - 1
@SNAPSHOT@
.endc
.end
