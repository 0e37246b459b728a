* ============================================================================
* bias.spice    Beta-multiplier bias, replica pump current, reference ladder
* ============================================================================

.subckt bias vdd vss en vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XMenp   enb       en        vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26    ps=2.26
XMenn   enb       en        vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Beta-multiplier core
* ----------------------------------------------------------------------------
XMn1    ibias_n   ibias_n   vss      vss  sky130_fd_pr__nfet_01v8  w=2     l=1           ad=0.58   as=0.58   pd=4.58    ps=4.58    $ reference diode for every NMOS mirror
XMn2    ibias_p   ibias_n   degen    vss  sky130_fd_pr__nfet_01v8  w=8     l=1     nf=4  ad=2.32   as=2.32   pd=18.32   ps=18.32   $ K = 4
XMp3    ibias_p   ibias_p   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=1           ad=1.16   as=1.16   pd=8.58    ps=8.58    $ reference diode for every PMOS mirror
XMp4    ibias_n   ibias_p   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=1           ad=1.16   as=1.16   pd=8.58    ps=8.58
XRs     degen     vss       vss           sky130_fd_pr__res_high_po  w=0.69  l=18                                          $ 9 kohm, 10 uA per branch

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The weak pull-up holds kick high until the NMOS diode conducts, and kick
* then pulls the PMOS gates down to leave the zero-current state.
XMs1    kick      enb       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8           ad=0.12   as=0.12   pd=1.42    ps=1.42    $ about 0.5 uA
XMs2    kick      ibias_n   vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=1           ad=0.29   as=0.29   pd=2.58    ps=2.58
XMs3    ibias_p   kick      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
XMs4    kick      enb       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Disable clamps
* ----------------------------------------------------------------------------
XMoffn  ibias_n   enb       vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15        ad=0.29   as=0.29   pd=2.58    ps=2.58
XMoffp  ibias_p   en        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15        ad=0.29   as=0.29   pd=2.58    ps=2.58
XMoffg  icp_g     en        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15        ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Pump current reference
* ----------------------------------------------------------------------------
* A copy of the coarse tail on the live V_C sets the pump current, so Icp
* follows the ring's current wherever drift takes V_C and Icp*Kof holds. Its
* I*R2 also rises at ff and falls at ss, which offsets most of the ring's
* df/dI spread over the corners.
XMrep   icp_g     vc        rep_s    vss  sky130_fd_pr__nfet_01v8  w=1.33  l=0.3         ad=0.386  as=0.386  pd=3.24    ps=3.24    $ coarse tail length, 29 uA at tt
XMren   rep_s     en        vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58    ps=8.58    $ off with en low
XMdio   icp_g     icp_g     vdd      vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16
XMout   icp_ref   icp_g     vdd      vdd  sky130_fd_pr__pfet_01v8  w=22.5  l=1     nf=3  ad=6.525  as=6.525  pd=46.74   ps=46.74   $ 1:1.4, 41 uA out at tt

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
* The V_C window is +-40 mV. Beyond it the ring's fine gain falls faster than
* the replica raises Icp, so the bandwidth would leave its row before the
* monitor reruns the search.
XRl1    vdd       lad1      vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5                                         $ 5 kohm units, 60 kohm in all
XRl2    lad1      lad2      vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl3    lad2      lad3      vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl4    lad3      lad4      vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl5    lad4      vc_hi_th  vss           sky130_fd_pr__res_high_po  w=0.69  l=17.2                                        $ 8.7 kohm
XRl6    vc_hi_th  vref      vss           sky130_fd_pr__res_high_po  w=0.69  l=1.8                                         $ 1.3 kohm, window vdd/45 each side
XRl7    vref      vc_lo_th  vss           sky130_fd_pr__res_high_po  w=0.69  l=1.8
XRl8    vc_lo_th  lad8      vss           sky130_fd_pr__res_high_po  w=0.69  l=17.2
XRl9    lad8      lad9      vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl10   lad9      lad10     vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl11   lad10     lad11     vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XRl12   lad11     lad_foot  vss           sky130_fd_pr__res_high_po  w=0.69  l=9.5
XMfoot  lad_foot  en        vss      vss  sky130_fd_pr__nfet_01v8  w=24    l=0.15  nf=6  ad=6.96   as=6.96   pd=51.48   ps=51.48   $ 30 ohm, under 1 mV on vref

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------
XMcref  vss       vref      vss      vss  sky130_fd_pr__nfet_01v8  w=800   l=20    nf=40 ad=232    as=232    pd=1623.2  ps=1623.2  $ 120 pF inverted gate, pole near 90 kHz

.ends bias
