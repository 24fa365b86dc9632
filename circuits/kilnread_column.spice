* kilnread_column: four pixel channels sharing one ramp
* Every channel has its own bias, fed from kr_irefs, so a comparator's kick when it fires stays on its own
* channel's lines. The ramp has a bias of its own too.

.subckt kilnread_column vdda vddd vss iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rtrim0 rtrim1 rtrim2 rtrim3
+ det_a0 det_b0 cmp0 otrim0_0 otrim0_1 otrim0_2 otrim0_3 otrim0_4 otrim0_5 otrim0_6
+ det_a1 det_b1 cmp1 otrim1_0 otrim1_1 otrim1_2 otrim1_3 otrim1_4 otrim1_5 otrim1_6
+ det_a2 det_b2 cmp2 otrim2_0 otrim2_1 otrim2_2 otrim2_3 otrim2_4 otrim2_5 otrim2_6
+ det_a3 det_b3 cmp3 otrim3_0 otrim3_1 otrim3_2 otrim3_3 otrim3_4 otrim3_5 otrim3_6

* Reference copies
xirefs vdda vss iref iramp ich0 ich1 ich2 ich3 kr_irefs

* Shared ramp on its own bias
xbias vdda vss iramp level vbp vbpc vbn vbnc kr_bias
xramp vdda vss level ramp rst_a rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc kr_ramp
xbrst ramp_rst vss vss vddd vddd rst_a sky130_fd_sc_hd__buf_2

* Channels
xch0 vdda vddd vss det_a0 det_b0 ich0 ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp0
+ otrim0_0 otrim0_1 otrim0_2 otrim0_3 otrim0_4 otrim0_5 otrim0_6 level0 vbn0 vbnc0 kr_channel
xch1 vdda vddd vss det_a1 det_b1 ich1 ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp1
+ otrim1_0 otrim1_1 otrim1_2 otrim1_3 otrim1_4 otrim1_5 otrim1_6 level1 vbn1 vbnc1 kr_channel
xch2 vdda vddd vss det_a2 det_b2 ich2 ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp2
+ otrim2_0 otrim2_1 otrim2_2 otrim2_3 otrim2_4 otrim2_5 otrim2_6 level2 vbn2 vbnc2 kr_channel
xch3 vdda vddd vss det_a3 det_b3 ich3 ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp3
+ otrim3_0 otrim3_1 otrim3_2 otrim3_3 otrim3_4 otrim3_5 otrim3_6 level3 vbn3 vbnc3 kr_channel

.ends kilnread_column
