* kr_channel: one pixel channel without the ramp

.subckt kr_channel vdda vddd vss det_a det_b iref ramp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 level vbn vbnc

* Bias
xbias vdda vss iref level vbp vbpc vbn vbnc kr_bias

* Preamp and main amplifier
xcore vdda vss det_a det_b pre_sig pre_ref inp inn aout vbp vbpc kr_core
xdac vdda vss otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 pre_sig pre_ref vbn vbnc kr_trimdac
xnet vdda vss pre_sig pre_ref level aout inp inn sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 kr_gainnet

* Comparator
xcomp vdda vss ramp aout cmp_a vbp vbpc vbn vbnc kr_comp

* Logic interface
xbsel0 sel0 vss vss vddd vddd sel_a0 sky130_fd_sc_hd__buf_2
xbsel1 sel1 vss vss vddd vddd sel_a1 sky130_fd_sc_hd__buf_2
xbsel2 sel2 vss vss vddd vddd sel_a2 sky130_fd_sc_hd__buf_2
xbsel3 sel3 vss vss vddd vddd sel_a3 sky130_fd_sc_hd__buf_2
xbsel4 sel4 vss vss vddd vddd sel_a4 sky130_fd_sc_hd__buf_2
xbsel5 sel5 vss vss vddd vddd sel_a5 sky130_fd_sc_hd__buf_2
xbsel6 sel6 vss vss vddd vddd sel_a6 sky130_fd_sc_hd__buf_2
xbsel7 sel7 vss vss vddd vddd sel_a7 sky130_fd_sc_hd__buf_2
xbcmp cmp_a vss vss vddd vddd cmp sky130_fd_sc_hd__buf_1

.ends kr_channel
