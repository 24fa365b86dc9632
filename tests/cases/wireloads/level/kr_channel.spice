* Two leaves joined by mid inside the level
.subckt kr_channel vdd vss in line
xa vdd vss in mid line leaf_a
xb vdd vss mid line y leaf_b
.ends kr_channel
