* kr_bias: reference mirror, cascode gate voltages and the 0.3 V level

.subckt kr_bias vdda vss iref level vbp vbpc vbn vbnc

* Cascoded NMOS diode on iref
* The diode is three strings of three units in series: one unit's W/L, so 1 uA, with a third of its
* threshold mismatch. As a single unit it spread the ramp's full scale by about 4% sigma.
xmn_ref1a nref vbn nr1a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cells, 1 uA at 1 uA/sq in all
xmn_ref1b nr1a vbn nr1b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref1c nr1b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref2a nref vbn nr2a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref2b nr2a vbn nr2b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref2c nr2b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref3a nref vbn nr3a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref3b nr3a vbn nr3b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref3c nr3b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_refc iref vbnc nref vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
* The diode is closed from the cascode's drain, so the unit sees the same VDS as every copy.
xr_vbn   iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=2 $ gate line, carries no DC current

* Start-up
* With vbnc low the input cascode is off and iref lifts its pin toward the supply; this follower
* then pulls vbnc up. Settled, its gate (0.64 V) sits below vbnc (0.88 V), so it is off.
xmn_st   vdda iref vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short follower, off once biased

* NMOS cascode gate
* One unit current through 200 kohm lifts the cascode gate 0.2 V above a cascode VGS.
xmp_nc   npc1 vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit
xmp_ncc  vbnc vbpc npc1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit cascode
xmn_nc   vbnc vbnc nnc1 vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the NMOS cascode
xrn_nc   nnc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=215 $ about 200 kohm: 0.2 V at 1 uA

* PMOS unit, cascoded diode
* Built as the diode is, so the PMOS side copies it with no offset of structure.
xmn_p1a nnp1 vbn nnp1a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three strings of three units, as the diode
xmn_p1b nnp1a vbn nnp1b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p1c nnp1b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p2a nnp1 vbn nnp2a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p2b nnp2a vbn nnp2b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p2c nnp2b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p3a nnp1 vbn nnp3a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p3b nnp3a vbn nnp3b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_p3c nnp3b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_pc   vbp  vbnc nnp1 vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit cascode
xmp_p    npp1 vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit: 1 uA at 0.5 uA/sq
xmp_pc   vbp  vbpc npp1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit cascode

* PMOS cascode gate
xmn_pcb  npcb1 vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit sink
xmn_pcbc vbpc  vbnc npcb1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit cascode
xmp_pcb  vbpc  vbpc npcb2 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the PMOS cascode
xrp_pcb  vdda npcb2 vss sky130_fd_pr__res_high_po w=0.35 l=215 $ about 200 kohm: 0.2 V at 1 uA

* Level
* Ten units into 30 kohm give 0.3 V. The 24 pF takes the 3.6 pC of a full-scale ramp reset,
* and 0.7 us of time constant lets it recover long before the 22.4 us dwell ends.
* The units are repeated, not widened, so every copy sits in the unit's width bin.
xmp_l1 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten PMOS units
xmp_l2 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l3 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l4 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l5 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l6 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l7 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l8 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l9 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_l10 npl1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc1 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten cascode units
xmp_lc2 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc3 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc4 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc5 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc6 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc7 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc8 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc9 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lc10 level vbpc npl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The 30 kohm is two equal segments at a width that the kit characterises, each a little shorter than
* the 71.7 um pieces of the 200 kohm resistors, so all of them fit one row.
xrl1 level nl1 vss sky130_fd_pr__res_high_po w=1.41 l=63.79 $ 15 kohm, half the level's resistor
xrl2 nl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=63.79 $ equal to xrl1
xcl1 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 8 x 3 pF decoupling
xcl2 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl3 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl4 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl5 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl6 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl7 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcl8 level vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

.ends kr_bias
