* ============================================================================
* div.spice    Pulse-swallow counters, P = 8 and S = 0 to 4
* ============================================================================

* The program counter is a four-flop Johnson ring (states k0 to k7) on the
* rising edge of clk. The prescaler decides the length of its next cycle from
* mc, and mc is high in S of the states k4 to k7. fb rises on entry to k4 and
* the swallow count is loaded on entry to k3, so every mc-high state of one fb
* period sees the same count. A change of nsel thus gives periods of exactly
* the old N or the new N, and the new N holds from the period after the change
* unless the change falls in k3.

.subckt div vdd vss clk nsel2 nsel1 nsel0 mc fb

* ----------------------------------------------------------------------------
* Johnson counter
* ----------------------------------------------------------------------------
* Every flop inverts, so the ring holds q0 = y0, q1 = not y1, q2 = y2 and
* q3 = not y3. The NOR term in the second flop clears the unused ring of
* eight states within five clocks.
XMJ01   j0x    q3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ02   j0s1   clk    j0x    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ03   j0s1   q3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ04   j0s2   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ05   j0s2   j0s1   j0m2   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ06   j0m2   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ07   y0     j0s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ08   y0     clk    j0m3   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ09   j0m3   j0s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98

XMJ11   j1xa   y0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ three in series
XMJ12   j1xb   y2     j1xa   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMJ13   j1xb   y3     j1xa   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMJ14   j1s1   clk    j1xb   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMJ15   j1s1   y0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ16   j1s1   y2     j1xn   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ17   j1xn   y3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ18   j1s2   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ19   j1s2   j1s1   j1m2   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ110  j1m2   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ111  y1     j1s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ112  y1     clk    j1m3   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ113  j1m3   j1s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98

XMJ21   j2x    y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ22   j2s1   clk    j2x    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ23   j2s1   y1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ24   j2s2   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ25   j2s2   j2s1   j2m2   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ26   j2m2   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ27   y2     j2s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ28   y2     clk    j2m3   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ29   j2m3   j2s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98

XMJ31   j3x    y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ32   j3s1   clk    j3x    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ33   j3s1   y2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ34   j3s2   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ35   j3s2   j3s1   j3m2   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ36   j3m2   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ37   y3     j3s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMJ38   y3     clk    j3m3   vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMJ39   j3m3   j3s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98

XMQ31   q3     y3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMQ32   q3     y3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
Cwclk   clk    vss    6f   $ wire

* ----------------------------------------------------------------------------
* Feedback output
* ----------------------------------------------------------------------------
* fb and load are taken through inverters because a TSPC output that holds
* high across a clock edge dips by up to 0.9 V.
XMF11   fbn    q3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMF12   fbn    q3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMF21   fb     fbn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ PFD input and route
XMF22   fb     fbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Swallow count register
* ----------------------------------------------------------------------------
* nsel is inverted once, so the flop outputs s0 to s2 are true
XMN01   nb0    nsel0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN02   nb0    nsel0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN11   nb1    nsel1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN12   nb1    nsel1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN21   nb2    nsel2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN22   nb2    nsel2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLD1   loadb  y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLD2   loadb  y2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLE1   load   loadb  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMLE2   load   loadb  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

XMR01   r0x    nb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR02   r0s1   load   r0x    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR03   r0s1   nb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR04   r0s2   load   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR05   r0s2   r0s1   r0m2   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR06   r0m2   load   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR07   s0     r0s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR08   s0     load   r0m3   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR09   r0m3   r0s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

XMR11   r1x    nb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR12   r1s1   load   r1x    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR13   r1s1   nb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR14   r1s2   load   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR15   r1s2   r1s1   r1m2   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR16   r1m2   load   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR17   s1     r1s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR18   s1     load   r1m3   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR19   r1m3   r1s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

XMR21   r2x    nb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR22   r2s1   load   r2x    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR23   r2s1   nb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR24   r2s2   load   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR25   r2s2   r2s1   r2m2   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR26   r2m2   load   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR27   s2     r2s2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98
XMR28   s2     load   r2m3   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR29   r2m3   r2s2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Modulus decode
* ----------------------------------------------------------------------------
* mc = q3 and (s2 or s1 and y1 or s0 and y0), high in S of k4 to k7
XMD1    mcb    q3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD2    mcb    s2     dp1    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMD3    dp1    s1     dp2    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMD4    dp1    y1     dp2    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMD5    dp2    s0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMD6    dp2    y0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMD7    mcb    q3     dn1    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD8    dn1    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD9    dn1    s1     dn2    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD10   dn2    y1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD11   dn1    s0     dn3    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD12   dn3    y0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMMC1   mc     mcb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ prescaler gate and route
XMMC2   mc     mcb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98

.ends div
