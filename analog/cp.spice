* ============================================================================
* cp.spice    Current-steering charge pump with replica buffer
* ============================================================================

.subckt cp vdd vss up upb dn dnb en icp_ref out

* Enable inverter
Xenp   enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenn   enb     en      vss     vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* Reference stack
* The resistor lifts the cascode gates above the source gates by I*R, so the
* NMOS sources sit just inside saturation and keep headroom down to 0.5 V.
Xrn    icp_ref gn      vss          sky130_fd_pr__res_high_po    w=1     l=10     $ 0.18 V at 50 uA
Xnrc   gn      icp_ref nrs     vss  sky130_fd_pr__nfet_01v8      w=24    l=0.5   nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32
Xnr    nrs     gn      vss     vss  sky130_fd_pr__nfet_01v8      w=24    l=2     nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32  $ terminates icp_ref, wide for low Vov

* Enable switches on the mirror gates
Xgnn   gns     en      gn      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xgnp   gns     enb     gn      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xgnd   gns     enb     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xgpn   gps     en      gp      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xgpp   gps     enb     gp      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xgpu   gps     en      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* PMOS bias leg
* The same scheme as the NMOS side: the resistor drops the cascode gate gpc
* below the source gate, so the sources keep 0.07 to 0.23 V and the UP
* cascode stays saturated up to 1.3 V at 1.71 V.
Xnl    nls     gns     vss     vss  sky130_fd_pr__nfet_01v8      w=6     l=2           ad=1.74   as=1.74   pd=12.58  ps=12.58  $ quarter-current leg
Xnlc   gpc     icp_ref nls     vss  sky130_fd_pr__nfet_01v8      w=6     l=0.5         ad=1.74   as=1.74   pd=12.58  ps=12.58
Xrp    gp      gpc     vss          sky130_fd_pr__res_high_po    w=0.69  l=48     $ 25 kohm, 0.23 V at tt
Xprc   gp      gpc     prs     vdd  sky130_fd_pr__pfet_01v8      w=12    l=0.5   nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ density of Xpuc
Xpr    prs     gp      vdd     vdd  sky130_fd_pr__pfet_01v8      w=48    l=1     nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6

* UP source
Xpu    pus     gps     vdd     vdd  sky130_fd_pr__pfet_01v8      w=192   l=1     nf=32 ad=55.68  as=55.68  pd=402.6  ps=402.6  $ 4x Xpr, wide for low Vov
Xpuc   ps      gpc     pus     vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5   nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6  $ small drain, little charge on ps

* DN source
Xnd    nds     gns     vss     vss  sky130_fd_pr__nfet_01v8      w=24    l=2     nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32
Xndc   ns      icp_ref nds     vss  sky130_fd_pr__nfet_01v8      w=24    l=0.5   nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32

* Steering switches
* Both sources run all the time. Each is steered to out or to dum, which the
* buffer holds at V(out), so the source drains never jump on a switch edge.
Xsuo   out     upb     ps      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ lvt minimum length
Xsud   dum     up      ps      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16
Xsdo   out     dn      ns      vss  sky130_fd_pr__nfet_01v8      w=8     l=0.35  nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ same gate load as the UP pair
Xsdd   dum     dnb     ns      vss  sky130_fd_pr__nfet_01v8      w=8     l=0.35  nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16

* Replica buffer
* Two five-transistor halves drive dum. The NMOS pair covers the top of the
* range and the PMOS pair the bottom, where the NMOS tail has no headroom.
* The tail gates sit behind resistors, so that the swing of the tail drains
* does not reach the source gates.
Xrgn   gns     gnt     vss          sky130_fd_pr__res_high_po    w=0.69  l=48     $ 25 kohm
Xrgp   gps     gpt     vss          sky130_fd_pr__res_high_po    w=0.69  l=48
Xbt    bt      gnt     vss     vss  sky130_fd_pr__nfet_01v8      w=18    l=2     nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 0.8 Icp
Xbi    bm      out     bt      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=2     nf=2  ad=2.9    as=2.9    pd=21.16  ps=21.16  $ long, for gain
Xbf    dum     dum     bt      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=2     nf=2  ad=2.9    as=2.9    pd=21.16  ps=21.16
Xbm    bm      bm      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5   nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6  $ wide, leaves headroom at 1.3 V
Xbo    dum     bm      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5   nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6
Xpt    pt      gpt     vdd     vdd  sky130_fd_pr__pfet_01v8      w=144   l=1     nf=24 ad=41.76  as=41.76  pd=301.9  ps=301.9  $ 0.75 Icp
Xpi    pm      out     pt      vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=2     nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
Xpf    dum     dum     pt      vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=2     nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
Xnm    pm      pm      vss     vss  sky130_fd_pr__nfet_01v8      w=16    l=1.5   nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32  $ wide, leaves headroom at 0.5 V
Xno    dum     pm      vss     vss  sky130_fd_pr__nfet_01v8      w=16    l=1.5   nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32
Xcd    dum     vss                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22     $ 1 pF

* Pulse helpers
* While UP is on, the idle DN source draws a whole Icp from dum, and while
* DN is on the idle UP source pushes one in. Each helper gives dum about
* 0.8 Icp of the opposite sign for the length of its pulse, so the buffer
* carries only the rest. The switches sit at the drains, whose small
* junctions are all that reaches dum on an edge.
Xpx    pxd     gpt     vdd     vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5   nf=4  ad=13.92  as=13.92  pd=98.32  ps=98.32  $ 0.8 Icp
Xpxs   dum     upb     pxd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xnx    nxd     gnt     vss     vss  sky130_fd_pr__nfet_01v8      w=9     l=0.5         ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 0.8 Icp
Xnxs   dum     dn      nxd     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.35        ad=0.58   as=0.58   pd=4.58   ps=4.58

* Wire loads
Cwo    out     vss     10f    $ wire
Cwu    up      vss     2f     $ wire
Cwub   upb     vss     2f     $ wire
Cwd    dn      vss     2f     $ wire
Cwdb   dnb     vss     2f     $ wire

.ends cp
