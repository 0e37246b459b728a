* ============================================================================
* presc.spice    TSPC dual-modulus 2/3 prescaler
* ============================================================================

* mc high divides by 3, mc low by 2. The states (A, B) run 10 01 00 with
* A' = not(A or (B and mc)) and B' = A. out rises on the clk edge that leaves
* 01, and mc sampled at that edge sets the length of the out period it starts,
* so mc must settle within two clk periods of a rising edge of out.

.subckt presc vdd vss clk mc out

* ----------------------------------------------------------------------------
* Flop A with merged NAND
* ----------------------------------------------------------------------------
XMA1    a1p    abar   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA2    a1p    mcgate vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA3    a1     clk    a1p    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA4    a1     abar   a1n    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMA5    a1n    mcgate vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMA6    a2     clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMA7    a2     a1     a2n    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA8    a2n    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA9    abar   a2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA10   abar   clk    a3n    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA11   a3n    a2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Flop B
* ----------------------------------------------------------------------------
XMB1    b1p    abar   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB2    b1     clk    b1p    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB3    b1     abar   vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMB4    b2     clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMB5    b2     b1     b2n    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB6    b2n    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB7    bq     b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB8    bq     clk    b3n    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMB9    b3n    b2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Modulus gate
* ----------------------------------------------------------------------------
XMG1    mcgate bq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMG2    mcgate mc     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMG3    mcgate bq     gn     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMG4    gn     mc     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
XMO1    out    bq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the counter clock tree
XMO2    out    bq     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends presc
