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
* Wells are tied to the tail, which removes the body effect and keeps 0.5 V for the tail at ss_cold.
xms_a pre_sig det_a tail tail sky130_fd_pr__pfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ 300 um2 for offset and flicker, 67 nA/sq, weak inversion
xms_b pre_sig det_b tail tail sky130_fd_pr__pfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ matches xms_a

* Reference half
xmr_a pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ dummy of xms_a
xmr_b pre_ref vss tail tail sky130_fd_pr__pfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ dummy of xms_b

* Loads
xrs1 pre_sig nls vss sky130_fd_pr__res_high_po w=1 l=30 $ two 10 kohm segments: 20 kohm, 0.2 V at 10 uA
xrs2 nls     vss vss sky130_fd_pr__res_high_po w=1 l=30
xrr1 pre_ref nlr vss sky130_fd_pr__res_high_po w=1 l=30 $ same as the signal load
xrr2 nlr     vss vss sky130_fd_pr__res_high_po w=1 l=30

.ends kr_preamp
