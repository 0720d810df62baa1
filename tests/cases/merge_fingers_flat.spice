* flat extraction of a small mirror, for tests/test_merge_fingers.tcl
.subckt mirror in out vdd vss
X0 in in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.3 ps=1 w=1 l=4
X1 vss in in vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.5 ps=2 w=1 l=4
X2 in in vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=3 as=0.3 ps=1 w=1 l=4
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=1 l=4
X4 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.9 ps=4 w=1 l=4
X5 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=2 l=4
C0 in vss 1e-15
C1 vss in 2e-15
C2 out in 0.5e-15
.ends mirror
