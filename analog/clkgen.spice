* ============================================================================
* clkgen.spice    Non-overlapping two-phase clock from the reference
* ============================================================================

.subckt clkgen vdd vss ref ph1 ph1b ph2 ph2b

* reference buffer
XMP0  refb  ref   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN0  refb  ref   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1  refp  refb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN1  refp  refb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 1 nor: high while ref high and ph2 low
XMA1  a1    refb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMA2  x1    ph2   a1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMA3  x1    refb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA4  x1    ph2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 2 nor: high while ref low and ph1 low
XMB1  b1    refp  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMB2  x2    ph1   b1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMB3  x2    refp  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4  x2    ph1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 1 delay and drivers
XMC1  y1    x1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMC2  y1    x1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMC3  z1    y1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMC4  z1    y1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMC5  ph1b  z1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC6  ph1b  z1    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMC7  ph1   ph1b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC8  ph1   ph1b  vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* phase 2 delay and drivers
XMD1  y2    x2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMD2  y2    x2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMD3  z2    y2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMD4  z2    y2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L sets the gap
XMD5  ph2b  z2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMD6  ph2b  z2    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMD7  ph2   ph2b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMD8  ph2   ph2b  vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends clkgen
