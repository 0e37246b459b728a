.subckt leaf vdd vss in out
XMn  out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends leaf
