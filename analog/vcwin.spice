* ============================================================================
* vcwin.spice    Clocked V_C window comparators with SR latches
* ============================================================================

.subckt vcwin vdd vss clk vc th_lo th_hi vc_lo vc_hi

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XMck1p  clk_b   clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMck1n  clk_b   clk     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMck2p  clk_i   clk_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMck2n  clk_i   clk_b   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Preamplifiers
* ----------------------------------------------------------------------------
* A resistor-loaded pair ahead of each latch keeps the latch kick off vc and
* the ladder taps, and divides the latch offset by its gain of about 6.
XMhp1   h_pn    vc      h_ptail vss  sky130_fd_pr__nfet_01v8  w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 6 um2 for offset
XMhp2   h_pp    th_hi   h_ptail vss  sky130_fd_pr__nfet_01v8  w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58
XRhl1   vdd     h_pn    vss     sky130_fd_pr__res_high_po  w=0.69  l=253.7 $ 120 kohm
XRhl2   vdd     h_pp    vss     sky130_fd_pr__res_high_po  w=0.69  l=253.7
XRht    h_ptail vss     vss     sky130_fd_pr__res_high_po  w=0.69  l=158   $ 75 kohm, about 5 uA at 1.05 V in

XMlp1   l_pn    th_lo   l_ptail vss  sky130_fd_pr__nfet_01v8  w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58
XMlp2   l_pp    vc      l_ptail vss  sky130_fd_pr__nfet_01v8  w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58
XRll1   vdd     l_pn    vss     sky130_fd_pr__res_high_po  w=0.69  l=253.7
XRll2   vdd     l_pp    vss     sky130_fd_pr__res_high_po  w=0.69  l=253.7
XRlt    l_ptail vss     vss     sky130_fd_pr__res_high_po  w=0.69  l=62.6  $ 30 kohm, lower input level

* ----------------------------------------------------------------------------
* High latch, vc against th_hi
* ----------------------------------------------------------------------------
XMht    h_tail  clk_i   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMh1    h_x1    h_pp    h_tail vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMh2    h_x2    h_pn    h_tail vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMh3    h_a     h_b     h_x1   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh4    h_b     h_a     h_x2   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh5    h_a     h_b     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh6    h_b     h_a     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhr1   h_a     clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhr2   h_b     clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhr3   h_x1    clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhr4   h_x2    clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* High SR latch and output
* ----------------------------------------------------------------------------
* Inverters buffer the precharged nodes, so that their load does not depend
* on the state of the SR latch.
XMhi1p  h_an    h_a     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhi1n  h_an    h_a     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhi2p  h_bn    h_b     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhi2n  h_bn    h_b     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhs1p  h_s1    h_bn    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhs2p  h_q     h_qb    h_s1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhs1n  h_q     h_bn    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhs2n  h_q     h_qb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhs3p  h_s2    h_an    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhs4p  h_qb    h_q     h_s2   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhs3n  h_qb    h_an    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhs4n  h_qb    h_q     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMhop   vc_hi   h_qb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMhon   vc_hi   h_qb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Low latch, th_lo against vc
* ----------------------------------------------------------------------------
XMlt    l_tail  clk_i   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMl1    l_x1    l_pp    l_tail vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMl2    l_x2    l_pn    l_tail vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMl3    l_a     l_b     l_x1   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMl4    l_b     l_a     l_x2   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMl5    l_a     l_b     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMl6    l_b     l_a     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58
XMlr1   l_a     clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMlr2   l_b     clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMlr3   l_x1    clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMlr4   l_x2    clk_i   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Low SR latch and output
* ----------------------------------------------------------------------------
XMli1p  l_an    l_a     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMli1n  l_an    l_a     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMli2p  l_bn    l_b     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMli2n  l_bn    l_b     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMls1p  l_s1    l_bn    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMls2p  l_q     l_qb    l_s1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMls1n  l_q     l_bn    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMls2n  l_q     l_qb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMls3p  l_s2    l_an    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMls4p  l_qb    l_q     l_s2   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMls3n  l_qb    l_an    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMls4n  l_qb    l_q     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMlop   vc_lo   l_qb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMlon   vc_lo   l_qb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends vcwin
