* ============================================================================
* pfd.spice    Nine-gate NAND phase-frequency detector
* ============================================================================

.subckt pfd vdd vss ref fb up upb dn dnb

* Input inverters
Xirefp refb    ref     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15        ad=0.377  as=0.377  pd=3.18   ps=3.18
Xirefn refb    ref     vss     vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15        ad=0.1885 as=0.1885 pd=1.88   ps=1.88
Xifbp  fbb     fb      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15        ad=0.377  as=0.377  pd=3.18   ps=3.18
Xifbn  fbb     fb      vss     vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15        ad=0.1885 as=0.1885 pd=1.88   ps=1.88

* UP flip-flop
Xuap1  ua      refb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuap2  ua      upl     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuan1  ua      refb    ua_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuan2  ua_s1   upl     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubp1  ub      ua      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubp2  ub      uc      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubn1  ub      ua      ub_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubn2  ub_s1   uc      vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xucp1  uc      ub      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xucp2  uc      rstd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xucn1  uc      ub      uc_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xucn2  uc_s1   rstd    vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuqp1  upl     ua      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuqp2  upl     ub      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuqp3  upl     rstd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuqn1  upl     ua      uq_s1   vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
Xuqn2  uq_s1   ub      uq_s2   vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
Xuqn3  uq_s2   rstd    vss     vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58

* DN flip-flop
Xdap1  da      fbb     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdap2  da      dnl     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdan1  da      fbb     da_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdan2  da_s1   dnl     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbp1  db      da      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbp2  db      dc      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbn1  db      da      db_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbn2  db_s1   dc      vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdcp1  dc      db      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdcp2  dc      rstd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdcn1  dc      db      dc_s1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdcn2  dc_s1   rstd    vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdqp1  dnl     da      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdqp2  dnl     db      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdqp3  dnl     rstd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdqn1  dnl     da      dq_s1   vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
Xdqn2  dq_s1   db      dq_s2   vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
Xdqn3  dq_s2   rstd    vss     vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58

* Reset gate and delay
* The reset NAND has two half-width stacks with ua and da swapped, so its delay
* does not depend on which input arrives last. The delay keeps the shorter
* output pulse above 150 ps at ff, long enough for the pump to switch fully.
Xrsp1  rst     ua      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsp2  rst     ub      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsp3  rst     da      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsp4  rst     db      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsna1 rst     ua      rs_a1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsna2 rs_a1   ub      rs_a2   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsna3 rs_a2   da      rs_a3   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsna4 rs_a3   db      vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsnb1 rst     da      rs_b1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsnb2 rs_b1   db      rs_b2   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsnb3 rs_b2   ua      rs_b3   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrsnb4 rs_b3   ub      vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrd1p  rd1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25        ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ long channel sets the delay
Xrd1n  rd1     rst     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.25        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xrd2p  rstd    rd1     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xrd2n  rstd    rd1     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.25        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* UP drivers
* The complement goes through a transmission gate in place of one inverter,
* so true and complement reach the pump switches together.
Xuo1p  upx     upl     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo1n  upx     upl     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuo2p  upy     upx     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo2n  upy     upx     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuo3p  up      upy     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo3n  up      upy     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xutp   upz     vss     upx     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xutn   upz     vdd     upx     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuo4p  upb     upz     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo4n  upb     upz     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* DN drivers
Xdo1p  dnx     dnl     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo1n  dnx     dnl     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdo2p  dny     dnx     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo2n  dny     dnx     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdo3p  dn      dny     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo3n  dn      dny     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdtp   dnz     vss     dnx     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdtn   dnz     vdd     dnx     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdo4p  dnb     dnz     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo4n  dnb     dnz     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends pfd
