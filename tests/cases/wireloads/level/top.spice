* A level of two leaves, and a leaf on the top beside it on the level's line
.subckt kilnread vdd vss in out
xch vdd vss in bias kr_channel
xout vdd vss bias bias out leaf_b
.ends kilnread
