Cuplin ring oscillator charge kicks for the impulse sensitivity
* ============================================================================
* ring_isf.sp    Ring at its lock point with charge kicks
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @RING@

* ----------------------------------------------------------------------------
* Supply and tuning
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
vctrl    vctrl    0  @VCTRL@
vvc      vc       0  @VC@
vband3   band3    0  @BIT3@
vband2   band2    0  @BIT2@
vband1   band1    0  @BIT1@
vband0   band0    0  @BIT0@
vmc      mc       0  0

* ----------------------------------------------------------------------------
* Oscillator loaded as in the loop
* ----------------------------------------------------------------------------
xvco     vdd 0 vctrl vc band3 band2 band1 band0 outp outn
+        s1p s1n s2p s2n t1 t2 t3                            vco_nodes
xbuf     vdd 0 outp outn clk_out clk_div                     buf
xpresc   vdd 0 clk_div mc presc_out                          presc
cout     clk_out    0  20f          $ serializer input
cw_div   clk_div    0  @WIRE_CLK_DIV@
cw_presc presc_out  0  8f           $ divider input and wire, estimated

* ----------------------------------------------------------------------------
* Charge kicks
* ----------------------------------------------------------------------------
@KICKS@

.options rshunt=1e10
.ic v(outp)=1.3 v(outn)=0.5

.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let diff = v(outp) - v(outn)
wrdata @OUT@_diff diff

* One unkicked stretch of every ring node gives the bias points
let count = length(time)
let early = time lt @WINDOW_START@
let late = time lt @WINDOW_STOP@
let first = mean(early)*count
let last = mean(late)*count
set firstv = "$&first"
set lastv = "$&last"
let wt = time[$firstv,$lastv]
let count_window = length(wt)
let w_outp = v(outp)[$firstv,$lastv]
let w_outn = v(outn)[$firstv,$lastv]
let w_s1p = v(s1p)[$firstv,$lastv]
let w_s1n = v(s1n)[$firstv,$lastv]
let w_s2p = v(s2p)[$firstv,$lastv]
let w_s2n = v(s2n)[$firstv,$lastv]
let w_t1 = v(t1)[$firstv,$lastv]
let w_t2 = v(t2)[$firstv,$lastv]
let w_t3 = v(t3)[$firstv,$lastv]
echo window_rows $&count_window
wrdata @OUT@_nodes wt w_outp w_outn w_s1p w_s1n w_s2p w_s2n w_t1 w_t2 w_t3
.endc
.end
