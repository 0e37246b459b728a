* hand count: nfet 2*0.5 = 1 (nf does not multiply the total width), pfet 3*1*2 = 6,
* resistor 0.69*10 = 6.9, MOS capacitor 10*10 = 100, MIM 10*5 = 50; top adds MIM 2*3 = 6
.subckt leaf vdd vss in out
XMn  out in  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=4
XMp  out in  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 m=2
XR   out mid vss     sky130_fd_pr__res_high_po w=0.69 l=10
XMc  vss out vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
XC   mid vss         sky130_fd_pr__cap_mim_m3_1 w=10 l=5
CW   out vss 5f
.ends leaf

.subckt top vdd vss in out
X1   vdd vss in  mid  leaf
X2   vdd vss mid out  leaf
XC   out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
.ends top
