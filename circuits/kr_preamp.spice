* kr_preamp: self-biased subthreshold preamplifier on the detector drains

.subckt kr_preamp vdda vss det_a det_b pre_sig pre_ref vbp vbpc

* Shared tail
* Both halves hang from this one tail, so the common detector signal moves current
* from the signal load to the reference load instead of being held constant.
* The units are repeated rather than widened, because a W=80 device carries only 15 uA
* (the W=4 unit sits in a different width bin).
xmt1 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 PMOS units: 20 uA
xmt2 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt11 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt13 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt14 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt15 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt16 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt17 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt18 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt19 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt20 ntc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc1 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 cascode units
xmtc2 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc3 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc4 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc5 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc6 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc7 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc8 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc9 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc10 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc11 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc12 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc13 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc14 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc15 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc16 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc17 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc18 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc19 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc20 tail vbpc ntc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Signal half
* Wells are tied to the tail, which removes the body effect and leaves the cascoded tail its
* headroom at ss_cold. Each device is 10 equal fingers, so that both halves share one
* common-centroid array. The area is set by the offset budget and kept no larger, because the
* gate capacitance against the detector's 1 Mohm lets the tail current's noise reach the output.
xms_a1 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6 $ 880 um2 a device: 0.2 mV of threshold sigma; 6 nA/sq, deep weak inversion
xms_a2 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a3 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a4 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a5 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a6 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a7 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a8 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a9 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_a10 pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b1 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6 $ matches xms_a
xms_b2 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b3 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b4 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b5 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b6 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b7 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b8 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b9 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xms_b10 pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6

* Reference half
xmr_a1 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6 $ dummy of xms_a
xmr_a2 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a3 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a4 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a5 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a6 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a7 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a8 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a9 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_a10 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b1 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6 $ dummy of xms_b
xmr_b2 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b3 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b4 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b5 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b6 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b7 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b8 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b9 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmr_b10 pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.5 as=25.5 pd=176.6 ps=176.6

* Loads
* Four segments of the kit width a side (20 kohm, 0.2 V at 10 uA), interdigitated with the other
* half. The kit width keeps body and head mismatch near 0.15% between the halves.
xrs1 pre_sig nls1 vss sky130_fd_pr__res_high_po w=2.85 l=43.19 $ 20 kohm with its heads
xrs2 nls1 nls2 vss sky130_fd_pr__res_high_po w=2.85 l=43.19
xrs3 nls2 nls3 vss sky130_fd_pr__res_high_po w=2.85 l=43.19
xrs4 nls3 vss vss sky130_fd_pr__res_high_po w=2.85 l=43.19
xrr1 pre_ref nlr1 vss sky130_fd_pr__res_high_po w=2.85 l=43.19 $ same as the signal load
xrr2 nlr1 nlr2 vss sky130_fd_pr__res_high_po w=2.85 l=43.19
xrr3 nlr2 nlr3 vss sky130_fd_pr__res_high_po w=2.85 l=43.19
xrr4 nlr3 vss vss sky130_fd_pr__res_high_po w=2.85 l=43.19

.ends kr_preamp
