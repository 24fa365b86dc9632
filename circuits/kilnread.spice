* kilnread: analog top of one pixel channel
* The conversion control (kr_ctrl) is SystemVerilog and closes the loop through ramp_rst, sel and cmp.
* Blocks come from their own files and wire loads from the decks, so this file holds instances only.

.subckt kilnread vdda vddd vss det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3

* Channel
xch vdda vddd vss det_a det_b iref ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 level vbn vbnc kr_channel

* Ramp on the channel's bias
xramp vdda vss level ramp rst_a rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc kr_ramp
xbrst ramp_rst vss vss vddd vddd rst_a sky130_fd_sc_hd__buf_2

.ends kilnread
