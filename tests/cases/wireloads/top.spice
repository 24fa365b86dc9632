* Two leaves joined by mid and bias
.subckt kilnread vdd vss in out
xa vdd vss in mid bias leaf_a
xb vdd vss mid bias out leaf_b
.ends kilnread
