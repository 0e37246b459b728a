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
* Regular-Vt sources under lvt cascodes share one gate, and the threshold
* step leaves the sources 0.38 to 0.49 V of drain bias at every corner.
Xnl    nls     gns     vss     vss  sky130_fd_pr__nfet_01v8      w=6     l=2           ad=1.74   as=1.74   pd=12.58  ps=12.58  $ quarter-current leg
Xnlc   gp      icp_ref nls     vss  sky130_fd_pr__nfet_01v8      w=6     l=0.5         ad=1.74   as=1.74   pd=12.58  ps=12.58
Xprc   gp      gp      prs     vdd  sky130_fd_pr__pfet_01v8_lvt  w=48    l=1     nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6
Xpr    prs     gp      vdd     vdd  sky130_fd_pr__pfet_01v8      w=48    l=1     nf=8  ad=13.92  as=13.92  pd=100.6  ps=100.6

* UP source
Xpu    pus     gps     vdd     vdd  sky130_fd_pr__pfet_01v8      w=192   l=1     nf=32 ad=55.68  as=55.68  pd=402.6  ps=402.6  $ 4x Xpr, wide for low Vov
Xpuc   ps      gp      pus     vdd  sky130_fd_pr__pfet_01v8_lvt  w=192   l=1     nf=32 ad=55.68  as=55.68  pd=402.6  ps=402.6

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
Xbt    bt      gns     vss     vss  sky130_fd_pr__nfet_01v8      w=30    l=2     nf=4  ad=8.7    as=8.7    pd=62.32  ps=62.32  $ 60 uA, carries a whole Icp
Xbi    bm      out     bt      vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32  $ lvt, follows out down to 0.5 V
Xbf    dum     dum     bt      vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
Xbm    bm      bm      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32
Xbo    dum     bm      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32
Xcd    dum     vss                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22     $ 1 pF holds dum through a pulse

* Wire loads
Cwo    out     vss     10f    $ wire
Cwu    up      vss     2f     $ wire
Cwub   upb     vss     2f     $ wire
Cwd    dn      vss     2f     $ wire
Cwdb   dnb     vss     2f     $ wire

.ends cp
