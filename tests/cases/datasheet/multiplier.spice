.subckt leaf vdd vss in out
XMn  out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf

.subckt top vdd vss in out
X1   vdd vss in out leaf m=2
.ends top
