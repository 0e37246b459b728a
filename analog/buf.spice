* ============================================================================
* buf.spice    Clock buffer from the ring, two complementary paths
* ============================================================================

.subckt buf vdd vss inp inn clk_out clk_div

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------

* Bottom plate (c1) on the ring side, where its parasitic is driven.
XCA   a1    inp   sky130_fd_pr__cap_mim_m3_1  w=5  l=5                         $ 50 fF, about 4x the gate load
XCB   b1    inn   sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* ----------------------------------------------------------------------------
* Self-biased first inverters
* ----------------------------------------------------------------------------

* Each inverter rests at its own trip point, so its threshold mismatch does
* not reach the duty cycle.
XRA   a1    a2    vss   sky130_fd_pr__res_high_po  w=0.35  l=17.5              $ about 100 kohm, input corner near 30 MHz
XRB   b1    b2    vss   sky130_fd_pr__res_high_po  w=0.35  l=17.5

XPA1  a2    a1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ trip near vdd/2, fast edges at ss cold
XNA1  a2    a1    vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB1  b2    b1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XNB1  b2    b1    vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Second inverters and cross-coupled pair
* ----------------------------------------------------------------------------

XPA2  a3    a2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNA2  a3    a2    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPB2  b3    b2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNB2  b3    b2    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Half strength: pulls the two paths into antiphase without latching.
XPXA  b3    a3    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNXA  b3    a3    vss   vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XPXB  a3    b3    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNXB  a3    b3    vss   vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* clk_out
XPA3  a4      a3  vdd   vdd   sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNA3  a4      a3  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPA4  clk_out a4  vdd   vdd   sky130_fd_pr__pfet_01v8  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 4:1 sets equal crossings into 26 fF
XNA4  clk_out a4  vss   vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* clk_div
XPB3  b4      b3  vdd   vdd   sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNB3  b4      b3  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPB4  clk_div b4  vdd   vdd   sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XNB4  clk_div b4  vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwout clk_out vss 6f                                                          $ wire
Cwdiv clk_div vss 6f                                                          $ wire

.ends buf
