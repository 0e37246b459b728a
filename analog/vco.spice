* ============================================================================
* vco.spice    Three-stage differential ring, split tuning, 4-bit band
* ============================================================================

* Outputs average about 1.0 V and swing from about 0.45 V to 1.7 V.
.subckt vco vdd vss vctrl vc band3 band2 band1 band0 outp outn

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* Stage 1 takes the last stage crossed, which gives the odd inversion.

* The loads are wide to hold the low level, and with it the tail node, above
* the coarse tail's Vdsat up to about V_ref + 50 mV. A coarse tail in triode
* shunts the fine current, and Kof then falls by half within a band step.

* The tail capacitor is pumped up to the top of the input swing less a Vgs.
* With a few tens of uA in the tails (ss, -40 C, lowest controls) the pair is
* cut off at each crossing until the capacitor drains, and the ring skips and
* stalls. The floor resistor drains it in proportion to its charge.

* Each floor resistor is written as the two straight segments that are drawn.

* stage 1
XMI1P     s1n      outn   t1   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58      $ lvt leaves headroom for the tails, 1.5 x for the extracted wire load
XMI1N     s1p      outp   t1   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMD1P     s1p      s1p    vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58      $ doubled with the tails to hold the low level
XMD1N     s1n      s1n    vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMX1P     s1p      s1n    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58      $ 4/3 of the diode for a steep tuning curve
XMX1N     s1n      s1p    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58
XMC1      t1       vc     vss  vss  sky130_fd_pr__nfet_01v8     w=44    l=0.3   nf=4  ad=12.76  as=12.76  pd=45.16  ps=45.16      $ 2x Lmin for flicker, width doubled for the extracted wire load
XMF1      t1       fine_g vss  vss  sky130_fd_pr__nfet_01v8_lvt w=192   l=0.5   nf=16 ad=55.68  as=55.68  pd=393.28 ps=393.28     $ 4.9 x the converter diode, wide to stay saturated on the low tail node
XCT1      t1       vss              sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4                                                   $ 1 pF holds the tail node, so the fine tails stay saturated
XRT1A     t1       t1_mid vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3                                                     $ 10 kohm, floor current that drains the tail cap
XRT1B     t1_mid   vss    vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3

* stage 2
XMI2P     s2n      s1p    t2   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMI2N     s2p      s1n    t2   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMD2P     s2p      s2p    vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMD2N     s2n      s2n    vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMX2P     s2p      s2n    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58
XMX2N     s2n      s2p    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58
XMC2      t2       vc     vss  vss  sky130_fd_pr__nfet_01v8     w=44    l=0.3   nf=4  ad=12.76  as=12.76  pd=45.16  ps=45.16
XMF2      t2       fine_g vss  vss  sky130_fd_pr__nfet_01v8_lvt w=192   l=0.5   nf=16 ad=55.68  as=55.68  pd=393.28 ps=393.28
XCT2      t2       vss              sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XRT2A     t2       t2_mid vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3
XRT2B     t2_mid   vss    vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3

* stage 3
XMI3P     outn     s2p    t3   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMI3N     outp     s2n    t3   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMD3P     outp     outp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMD3N     outn     outn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15  nf=2  ad=3.48   as=3.48   pd=12.58  ps=12.58
XMX3P     outp     outn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58
XMX3N     outn     outp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2  ad=4.64   as=4.64   pd=16.58  ps=16.58
XMC3      t3       vc     vss  vss  sky130_fd_pr__nfet_01v8     w=44    l=0.3   nf=4  ad=12.76  as=12.76  pd=45.16  ps=45.16
XMF3      t3       fine_g vss  vss  sky130_fd_pr__nfet_01v8_lvt w=192   l=0.5   nf=16 ad=55.68  as=55.68  pd=393.28 ps=393.28
XCT3      t3       vss              sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XRT3A     t3       t3_mid vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3
XRT3B     t3_mid   vss    vss       sky130_fd_pr__res_high_po  w=0.69  l=10.3

* ----------------------------------------------------------------------------
* Fine V-to-I converter
* ----------------------------------------------------------------------------

* The native follower holds vi_src at V_ctrl less a small Vgs, and the PMOS
* driven from its drain supplies the rest of the resistor current. The copy
* carries vi_src/R less a constant, so Kof is set by a resistor rather than by
* a tail overdrive, and it holds down to 0.4 V.
* The copy's drain sits at fine_g while the sense drain follows V_ctrl, so the
* copy ratio rises slightly with V_ctrl. This is deliberate: it offsets the
* ring's df/dI, which falls as the tail current grows.
* The bias and sense resistors are written as their drawn straight segments.
XRVB0     vdd      vi_b1    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6                                                   $ 100 kohm, about 4 uA through the follower
XRVB1     vi_b1    vi_b2    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB2     vi_b2    vi_b3    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB3     vi_b3    vi_b4    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB4     vi_b4    vi_b5    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB5     vi_b5    vi_b6    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB6     vi_b6    vi_b7    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB7     vi_b7    vi_b8    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB8     vi_b8    vi_b9    vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XRVB9     vi_b9    vi_gate  vss       sky130_fd_pr__res_high_po  w=0.69  l=20.6
XMVF      vi_gate  vctrl  vi_src  vss sky130_fd_pr__nfet_03v3_nvt w=1     l=0.9         ad=0.29   as=0.29   pd=2.58   ps=2.58       $ native, Vgs near 0.15 V
XRVI0     vi_src   vi_s1  vss         sky130_fd_pr__res_high_po  w=0.69  l=7.75                                                   $ 15 kohm, sets the fine gain
XRVI1     vi_s1    vi_s2  vss         sky130_fd_pr__res_high_po  w=0.69  l=7.75
XRVI2     vi_s2    vi_s3  vss         sky130_fd_pr__res_high_po  w=0.69  l=7.75
XRVI3     vi_s3    vss    vss         sky130_fd_pr__res_high_po  w=0.69  l=7.75
XMVS      vi_src   vi_gate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=0.5   nf=8  ad=23.2   as=23.2   pd=164.64 ps=164.64     $ wide lvt keeps Vsg under 0.5 V for follower headroom
XMVC      fine_g   vi_gate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=0.5   nf=8  ad=23.2   as=23.2   pd=164.64 ps=164.64
XMVD      fine_g   fine_g   vss   vss sky130_fd_pr__nfet_01v8_lvt w=25.2  l=0.5   nf=4  ad=7.308  as=7.308  pd=52.72  ps=52.72      $ tails 7.6 x this diode, for Kof on the extracted ring

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------

* The top plate sits on the ring node. Each bit adds a binary MIM through an
* NMOS switch to vss, so a higher code gives a lower frequency.
* A weak PMOS holds an off bottom plate at vdd. Left floating, the plate pumps
* itself up through the switch junction over microseconds and drags the
* frequency by 0.2% after every band change.

* s1p
XCS1P3    s1p      s1p_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCS1P2    s1p      s1p_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCS1P1    s1p      s1p_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCS1P0    s1p      s1p_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90                                                    $ about 23 fF unit, sized so ff still has a band for 800 MHz near V_ref
XMSS1P3   s1p_b3   band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58       $ Ron*C near 20 ps
XMKS1P3   s1p_b3   band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1P2   s1p_b2   band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKS1P2   s1p_b2   band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1P1   s1p_b1   band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKS1P1   s1p_b1   band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1P0   s1p_b0   band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKS1P0   s1p_b0   band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

* s1n
XCS1N3    s1n      s1n_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCS1N2    s1n      s1n_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCS1N1    s1n      s1n_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCS1N0    s1n      s1n_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90
XMSS1N3   s1n_b3   band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58
XMKS1N3   s1n_b3   band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1N2   s1n_b2   band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKS1N2   s1n_b2   band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1N1   s1n_b1   band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKS1N1   s1n_b1   band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS1N0   s1n_b0   band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKS1N0   s1n_b0   band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

* s2p
XCS2P3    s2p      s2p_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCS2P2    s2p      s2p_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCS2P1    s2p      s2p_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCS2P0    s2p      s2p_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90
XMSS2P3   s2p_b3   band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58
XMKS2P3   s2p_b3   band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2P2   s2p_b2   band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKS2P2   s2p_b2   band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2P1   s2p_b1   band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKS2P1   s2p_b1   band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2P0   s2p_b0   band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKS2P0   s2p_b0   band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

* s2n
XCS2N3    s2n      s2n_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCS2N2    s2n      s2n_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCS2N1    s2n      s2n_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCS2N0    s2n      s2n_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90
XMSS2N3   s2n_b3   band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58
XMKS2N3   s2n_b3   band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2N2   s2n_b2   band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKS2N2   s2n_b2   band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2N1   s2n_b1   band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKS2N1   s2n_b1   band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSS2N0   s2n_b0   band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKS2N0   s2n_b0   band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

* outp
XCOUTP3   outp     outp_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCOUTP2   outp     outp_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCOUTP1   outp     outp_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCOUTP0   outp     outp_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90
XMSOUTP3  outp_b3  band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58
XMKOUTP3  outp_b3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTP2  outp_b2  band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKOUTP2  outp_b2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTP1  outp_b1  band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKOUTP1  outp_b1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTP0  outp_b0  band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKOUTP0  outp_b0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

* outn
XCOUTN3   outn     outn_b3           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=23.18
XCOUTN2   outn     outn_b2           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=11.59
XCOUTN1   outn     outn_b1           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=5.80
XCOUTN0   outn     outn_b0           sky130_fd_pr__cap_mim_m3_1  w=3.92  l=2.90
XMSOUTN3  outn_b3  band3  vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2  ad=2.32   as=2.32   pd=8.58   ps=8.58
XMKOUTN3  outn_b3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTN2  outn_b2  band2  vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKOUTN2  outn_b2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTN1  outn_b1  band1  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMKOUTN1  outn_b1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
XMSOUTN0  outn_b0  band0  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKOUTN0  outn_b0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends vco
