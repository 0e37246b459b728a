* Known-answer case for scripts/merge_parallel.py, written for the test
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=2.0 ps=8.0 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=2 l=0.30
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 a
+ g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0
+ as=0.5 ps=3.0 w=2 l=0.15
C0 a vss 1.5f
.ends
