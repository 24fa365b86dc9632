* leaf_a, extracted by Magic
.subckt leaf_a vdd vss in y b
X0 y in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 y b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.15
Cw0 y vss 2e-15
Cw1 in y 5e-16
Cw2 in vss 1e-15
Cw3 b vdd 1.5e-15
.ends leaf_a
