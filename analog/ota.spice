* ============================================================================
* ota.spice    Folded-cascode OTA for the coarse integrator
* ============================================================================

.subckt ota vdd vss inp inn ibias out

* bias generation
XMB1  pb    ibias vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=1          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58
XMB3  vbn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58
XMB4  vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2          ad=0.29   as=0.29   pd=2.58   ps=2.58                           $ weak diode lifts the cascode gate
XMB5  vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=1          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB6  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=2          ad=0.87   as=0.87   pd=6.58   ps=6.58                           $ sets the mirror drain near VDD-0.2
XMB7  vsn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58
XMB8  vsn   vsn   vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=4          ad=1.16   as=1.16   pd=8.58   ps=8.58                           $ long L for sink flicker

* tail and input pair
XM0   tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=72   l=1    nf=4  ad=10.44  as=15.66  pd=73.16  ps=109.74
XM1   fl    inp   tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=200  l=1    nf=20 ad=29     as=31.9   pd=205.8  ps=226.38                         $ large area for flicker
XM2   fr    inn   tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=200  l=1    nf=20 ad=29     as=31.9   pd=205.8  ps=226.38                         $ large area for flicker

* folding current sinks
XM3   fl    vsn   vss   vss  sky130_fd_pr__nfet_01v8     w=34   l=4    nf=4  ad=4.93   as=7.395  pd=35.16  ps=52.74                          $ high vdsat for low noise
XM4   fr    vsn   vss   vss  sky130_fd_pr__nfet_01v8     w=34   l=4    nf=4  ad=4.93   as=7.395  pd=35.16  ps=52.74                          $ high vdsat for low noise

* nmos cascodes
XM5   nl    vbn   fl    vss  sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
XM6   out   vbn   fr    vss  sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16

* pmos cascode mirror
XM7   ml    nl    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16                          $ small gate area keeps the mirror pole fast
XM8   mr    nl    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16                          $ small gate area keeps the mirror pole fast
XM9   nl    vbp   ml    vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
XM10  out   vbp   mr    vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16

* compensation
XCC   out   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                                  $ damps phi2 settling with a light load

.ends ota
