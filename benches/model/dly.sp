Cuplin width delays from the bias block
* ============================================================================
* dly.sp    Four delay cells as wired in the integrator
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
ven      en       0  {vdd}
xbias    vdd 0 en vref ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th    bias

* ----------------------------------------------------------------------------
* XOR output stage driving the chain
* ----------------------------------------------------------------------------
vxg      xg       0  pulse({vdd} 0 2n 80p 80p 20n 60n)
rxg      xg       xs  150
xxp      xo    xs  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xxn      xo    xs  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cw_xo    xo       0  @WIRE_XO@

* ----------------------------------------------------------------------------
* Taps after one, two and four cells
* ----------------------------------------------------------------------------
xdl1     vdd 0 xo  ibias_n d1  dly
xdl2     vdd 0 d1  ibias_n d2  dly
xdl3     vdd 0 d2  ibias_n d2x dly
xdl4     vdd 0 d2x ibias_n d3  dly
* width detector NAND inputs, estimated
cl1      d1       0  3f
cl2      d2       0  3f
cl3      d3       0  3f

.tran 5p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(xo) v(d1) v(d2) v(d3)
.endc
.end
