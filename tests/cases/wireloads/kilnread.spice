* kilnread, extracted by Magic
.subckt kilnread vdd vss in out
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 mid bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 mid vss 2e-15
Cw1 in mid 5e-16
Cw2 in vss 1e-15
Cw3 bias vdd 1.5e-15
Cw4 mid vss 1e-15
Cw5 bias mid 4e-16
Cw6 bias vss 1e-15
Cw7 out vss 3e-15
Cw8 mid vss 1.23e-14
Cw9 bias
+ vss 4.56e-15
Cw10 mid xa_n1 2e-16
.ends kilnread
