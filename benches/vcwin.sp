vcwin testbench: window comparator resolution, kickback and power
* ============================================================================
* vcwin.sp    Window comparators against a stepped V_C
* ============================================================================

.param tclk  = 20n
.param tstep = 40n
.param hi    = {vdd*7/12}
.param lo    = {vdd*5/12}

* ----------------------------------------------------------------------------
* Supply and reference clock
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vclk     clk_src  0        pulse(0 {vdd} 10n 80p 80p {tclk/2-80p} {tclk})
Rclk     clk_src  clk      150
Cclk     clk      0        20f     $ wire

* ----------------------------------------------------------------------------
* Threshold divider in place of the ladder
* ----------------------------------------------------------------------------
XRd1     vdd      d1       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd2     d1       d2       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd3     d2       d3       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd4     d3       d4       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd5     d4       th_hi    0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd6     th_hi    mid      0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd7     mid      th_lo    0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd8     th_lo    d8       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd9     d8       d9       0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd10    d9       d10      0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd11    d10      d11      0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRd12    d11      0        0    sky130_fd_pr__res_high_po  w=0.69  l=9.5
Cmid     mid      0        100p    $ vref decoupling stand-in
Cthl     th_lo    0        40f     $ wire
Cthh     th_hi    0        40f     $ wire

* ----------------------------------------------------------------------------
* Stepped V_C behind the integrator output resistance
* ----------------------------------------------------------------------------
* Overdrives of 50, 20, 10, 5, 2 and 1 mV, each held two clock cycles and
* changed halfway between rising edges: the hi+d, hi-d pairs first, then
* lo-d, lo+d, so that only one large step needs settling. V_C ends at mid
* window for the kick measurement.
Vvc      vc_src   0        pwl(
+ 0                {hi+0.05}
+ {5n+1*tstep}     {hi+0.05}   {5n+1*tstep+0.1n}     {hi-0.05}
+ {5n+2*tstep}     {hi-0.05}   {5n+2*tstep+0.1n}     {hi+0.02}
+ {5n+3*tstep}     {hi+0.02}   {5n+3*tstep+0.1n}     {hi-0.02}
+ {5n+4*tstep}     {hi-0.02}   {5n+4*tstep+0.1n}     {hi+0.01}
+ {5n+5*tstep}     {hi+0.01}   {5n+5*tstep+0.1n}     {hi-0.01}
+ {5n+6*tstep}     {hi-0.01}   {5n+6*tstep+0.1n}     {hi+0.005}
+ {5n+7*tstep}     {hi+0.005}  {5n+7*tstep+0.1n}     {hi-0.005}
+ {5n+8*tstep}     {hi-0.005}  {5n+8*tstep+0.1n}     {hi+0.002}
+ {5n+9*tstep}     {hi+0.002}  {5n+9*tstep+0.1n}     {hi-0.002}
+ {5n+10*tstep}    {hi-0.002}  {5n+10*tstep+0.1n}    {hi+0.001}
+ {5n+11*tstep}    {hi+0.001}  {5n+11*tstep+0.1n}    {hi-0.001}
+ {5n+12*tstep}    {hi-0.001}  {5n+12*tstep+0.1n}    {lo-0.05}
+ {5n+13*tstep}    {lo-0.05}   {5n+13*tstep+0.1n}    {lo+0.05}
+ {5n+14*tstep}    {lo+0.05}   {5n+14*tstep+0.1n}    {lo-0.02}
+ {5n+15*tstep}    {lo-0.02}   {5n+15*tstep+0.1n}    {lo+0.02}
+ {5n+16*tstep}    {lo+0.02}   {5n+16*tstep+0.1n}    {lo-0.01}
+ {5n+17*tstep}    {lo-0.01}   {5n+17*tstep+0.1n}    {lo+0.01}
+ {5n+18*tstep}    {lo+0.01}   {5n+18*tstep+0.1n}    {lo-0.005}
+ {5n+19*tstep}    {lo-0.005}  {5n+19*tstep+0.1n}    {lo+0.005}
+ {5n+20*tstep}    {lo+0.005}  {5n+20*tstep+0.1n}    {lo-0.002}
+ {5n+21*tstep}    {lo-0.002}  {5n+21*tstep+0.1n}    {lo+0.002}
+ {5n+22*tstep}    {lo+0.002}  {5n+22*tstep+0.1n}    {lo-0.001}
+ {5n+23*tstep}    {lo-0.001}  {5n+23*tstep+0.1n}    {lo+0.001}
+ {5n+24*tstep}    {lo+0.001}  {5n+24*tstep+0.1n}    {vdd/2} )
Vsense   vc_src   vc_r     0
Rvc      vc_r     vc       5k
Cvc      vc       0        20f     $ wire
Iprobe   0        vc       dc 0  ac 1

Xdut     vdd 0 clk vc th_lo th_hi vc_lo vc_hi  vcwin

* ----------------------------------------------------------------------------
* Logic inputs on the outputs
* ----------------------------------------------------------------------------
Clo      vc_lo    0        5f
Chi      vc_hi    0        5f

.control
* capacitance on vc, for the charge still owed at the end of a kick window
op
ac lin 1 10meg 10meg
let cnode = imag(1/v(vc))/(2*pi*10e6)
set cnode_v = $&cnode

tran 10p 1030n
let cnode = $cnode_v
let vdd_v = v(vdd)[0]

.include measure/window_resolution.inc

* kick charge on vc at the edges of a quiet cycle at mid window, taken 1 ns
* after each edge, when the latch has decided and the preamplifier has not
* yet recovered
meas tran q_rise INTEG i(vsense) FROM=1009.9n TO=1011n
meas tran q_fall INTEG i(vsense) FROM=1019.9n TO=1021n
let deficit = v(vc_r) - v(vc)
meas tran dv_a FIND deficit AT=1009.9n
meas tran dv_b FIND deficit AT=1011n
meas tran dv_c FIND deficit AT=1019.9n
meas tran dv_d FIND deficit AT=1021n
let kick_rise_fc = abs(q_rise + cnode*(dv_b - dv_a))/1e-15
let kick_fall_fc = abs(q_fall + cnode*(dv_d - dv_c))/1e-15
let kick_fc = max(kick_rise_fc, kick_fall_fc)
let cnode_pf = cnode/1e-12
echo "cnode_pf = $&cnode_pf"
echo "kick_rise_fc = $&kick_rise_fc"
echo "kick_fall_fc = $&kick_fall_fc"
echo "kick_fc = $&kick_fc"

* supply power over whole cycles
meas tran idd AVG i(vdd) FROM=10n TO=950n
let power_mw = -idd*vdd_v/1e-3
echo "power_mw = $&power_mw"
.endc

.end
