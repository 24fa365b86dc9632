* leaf_b, extracted by Magic
.subckt leaf_b vdd vss a b z
X0 z a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 z b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a vss 1e-15
Cw1 a b 4e-16
Cw2 b vss 1e-15
Cw3 vss z 3e-15
.ends leaf_b
