* kr_gainnet: switched res_xhigh_po difference network around the main amplifier

.subckt kr_gainnet vdda vss pre_sig pre_ref level aout inp inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* Gain R_above/(R_in + R_below + R_L) with the 20 kohm preamp load counted in each arm
* sel0 18.0, sel1 20.2, sel2 22.6, sel3 25.4, sel4 28.5, sel5 32.0, sel6 35.9, sel7 40.3
* Both strings total 8.26 Mohm with the load. Segments are long (w=0.69) to keep the
* res_xhigh_po voltage coefficient and its simulation cost low. R_above is written in the
* pieces that the layout draws, so their extra heads are simulated too. Every piece costs CPU
* in every bench, so the pieces are as long as the layout allows (160 um).

* Inverting string, pre_sig to aout
xrns_in pre_sig ns7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=57.06 $ 180.0 kohm, R_in: 15 nV/rtHz of arm noise at the drains
xrns_76 ns7 ns6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.54 $ 23.8 kohm, 1 dB step
xrns_65 ns6 ns5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.40 $ 26.5 kohm
xrns_54 ns5 ns4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.36 $ 29.5 kohm
xrns_43 ns4 ns3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=10.42 $ 32.9 kohm
xrns_32 ns3 ns2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.60 $ 36.6 kohm
xrns_21 ns2 ns1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.88 $ 40.6 kohm
xrns_10 ns1 ns0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=14.30 $ 45.1 kohm
xrns_top1_1 ns0 nst1_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125 $ 489.3 kohm: R_above of sel0 in 16 equal pieces, four a quarter
xrns_top1_2 nst1_1 nst1_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top1_3 nst1_2 nst1_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top1_4 nst1_3 nst1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top2_1 nst1 nst2_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125 $ quarter 2
xrns_top2_2 nst2_1 nst2_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top2_3 nst2_2 nst2_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top2_4 nst2_3 nst2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top3_1 nst2 nst3_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125 $ quarter 3
xrns_top3_2 nst3_1 nst3_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top3_3 nst3_2 nst3_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top3_4 nst3_3 nst3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top4_1 nst3 nst4_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125 $ quarter 4
xrns_top4_2 nst4_1 nst4_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top4_3 nst4_2 nst4_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125
xrns_top4_4 nst4_3 aout vss sky130_fd_pr__res_xhigh_po w=0.69 l=155.125

* Non-inverting string, pre_ref to level
* The top is shortened by the level's own 30 kohm source resistance so that the arms balance.
xrps_in pre_ref ps7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=57.06 $ 180.0 kohm, R_in: 15 nV/rtHz of arm noise at the drains
xrps_76 ps7 ps6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.54 $ 23.8 kohm, 1 dB step
xrps_65 ps6 ps5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.40 $ 26.5 kohm
xrps_54 ps5 ps4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.36 $ 29.5 kohm
xrps_43 ps4 ps3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=10.42 $ 32.9 kohm
xrps_32 ps3 ps2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.60 $ 36.6 kohm
xrps_21 ps2 ps1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.88 $ 40.6 kohm
xrps_10 ps1 ps0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=14.30 $ 45.1 kohm
xrps_top1_1 ps0 pst1_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53 $ 487.5 kohm: 16 equal pieces, four a quarter
xrps_top1_2 pst1_1 pst1_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top1_3 pst1_2 pst1_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top1_4 pst1_3 pst1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top2_1 pst1 pst2_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53 $ quarter 2
xrps_top2_2 pst2_1 pst2_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top2_3 pst2_2 pst2_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top2_4 pst2_3 pst2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top3_1 pst2 pst3_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53 $ quarter 3
xrps_top3_2 pst3_1 pst3_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top3_3 pst3_2 pst3_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top3_4 pst3_3 pst3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top4_1 pst3 pst4_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53 $ quarter 4
xrps_top4_2 pst4_1 pst4_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top4_3 pst4_2 pst4_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53
xrps_top4_4 pst4_3 level vss sky130_fd_pr__res_xhigh_po w=0.69 l=154.53

* Select complements
xmi0p sel0_b sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi0n sel0_b sel0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1p sel1_b sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n sel1_b sel1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p sel2_b sel2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n sel2_b sel2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi3p sel3_b sel3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi3n sel3_b sel3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi4p sel4_b sel4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi4n sel4_b sel4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi5p sel5_b sel5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi5n sel5_b sel5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi6p sel6_b sel6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi6n sel6_b sel6 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi7p sel7_b sel7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi7n sel7_b sel7 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Tap switches
* The taps sit near 0.21 V, so the NMOS side conducts. The OTA gates take no current, so the
* switch resistance never enters the gain.
xmns0n ns0 sel0   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate
xmns0p ns0 sel0_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps0n ps0 sel0   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps0p ps0 sel0_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns1n ns1 sel1   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns1p ns1 sel1_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps1n ps1 sel1   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps1p ps1 sel1_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns2n ns2 sel2   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns2p ns2 sel2_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps2n ps2 sel2   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps2p ps2 sel2_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns3n ns3 sel3   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns3p ns3 sel3_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps3n ps3 sel3   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps3p ps3 sel3_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns4n ns4 sel4   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns4p ns4 sel4_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps4n ps4 sel4   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps4p ps4 sel4_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns5n ns5 sel5   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns5p ns5 sel5_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps5n ps5 sel5   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps5p ps5 sel5_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns6n ns6 sel6   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns6p ns6 sel6_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps6n ps6 sel6   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps6p ps6 sel6_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns7n ns7 sel7   inn vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns7p ns7 sel7_b inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps7n ps7 sel7   inp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps7p ps7 sel7_b inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kr_gainnet
