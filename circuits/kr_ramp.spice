* kr_ramp: trimmed current ramp on 3.6 pF from the level

.subckt kr_ramp vdda vss level ramp ramp_rst rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc

* Replica bias
* The sink divides the reference current: two strings of 13 and 14 NMOS units in series, beside
* kr_bias's diode of three strings of three, pull 148 nA. The replica then needs only 52 source cells
* at their own density, where the full 1 uA needed 363 cells and 363 cascodes, each drawn as its own
* device. The strings hold three times the diode's gate area, so the sink adds little mismatch.
xmn_a1  nb1  vbn  na2  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit, 13 in series
xmn_a2  na2  vbn  na3  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a3  na3  vbn  na4  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a4  na4  vbn  na5  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a5  na5  vbn  na6  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a6  na6  vbn  na7  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a7  na7  vbn  na8  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a8  na8  vbn  na9  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a9  na9  vbn  na10 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a10 na10 vbn  na11 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a11 na11 vbn  na12 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a12 na12 vbn  na13 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a13 na13 vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b1  nb1  vbn  nb2  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit, 14 in series
xmn_b2  nb2  vbn  nb3  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b3  nb3  vbn  nb4  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b4  nb4  vbn  nb5  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b5  nb5  vbn  nb6  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b6  nb6  vbn  nb7  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b7  nb7  vbn  nb8  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b8  nb8  vbn  nb9  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b9  nb9  vbn  nb10 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b10 nb10 vbn  nb11 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b11 nb11 vbn  nb12 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b12 nb12 vbn  nb13 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b13 nb13 vbn  nb14 vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_b14 nb14 vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_bc  vbrc vbnc nb1  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
* Weak-inversion current is far from proportional to W below about 10 um, so the replica diode is
* built from the source cell itself. The resistor drop puts the cascode gate about 0.18 V below the
* diode, which leaves every source cell 0.14 V of VSD at typical and 0.15 V at ss_hot (5 U_T).
xmp_d   nd1  vbr  vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=52 mult=52 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 unit cells: 172 nA in the 60 nominal cells at typical and rtrim 8 (operating point, schematic)
xmp_dc  vbr  vbrc nd1  vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=13 mult=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode unit to four cells, as in the output cascode
xr_b1  vbr  nr1  vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 26 segments, 1.2 Mohm: 0.18 V at 148 nA
xr_b2  nr1  nr2  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b3  nr2  nr3  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b4  nr3  nr4  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b5  nr4  nr5  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b6  nr5  nr6  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b7  nr6  nr7  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b8  nr7  nr8  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b9  nr8  nr9  vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b10 nr9  nr10 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b11 nr10 nr11 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b12 nr11 nr12 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b13 nr12 nr13 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b14 nr13 nr14 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b15 nr14 nr15 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b16 nr15 nr16 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b17 nr16 nr17 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b18 nr17 nr18 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b19 nr18 nr19 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b20 nr19 nr20 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b21 nr20 nr21 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b22 nr21 nr22 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b23 nr22 nr23 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b24 nr23 nr24 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b25 nr24 nr25 vss sky130_fd_pr__res_high_po w=0.35 l=45
xr_b26 nr25 vbrc vss sky130_fd_pr__res_high_po w=0.35 l=45

* Base current, 44 unit cells
* Unit cell W=1 L=2 carries 2.9 nA (1.67% of the nominal 60 cells) in deep weak inversion.
* Each trim LSB is two units, so a step is 2/60 of nominal (3.3%): one-unit steps would need
* 30 cells and carry more mismatch after trim.
xmu00 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cell
xmu01 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu02 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu03 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu04 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu05 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu06 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu07 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu08 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu09 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu10 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu11 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu12 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu13 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu14 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu15 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu16 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu17 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu18 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu19 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu20 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu21 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu22 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu23 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu24 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu25 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu26 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu27 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu28 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu29 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu30 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu31 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu32 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu33 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu34 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu35 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu36 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu37 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu38 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu39 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu40 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu41 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu42 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu43 src vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim cells, 2, 4, 8 and 16 unit cells
xmt0a t0 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cell, separate instances so every unit draws its own mismatch
xmt0b t0 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1a t1 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1b t1 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1c t1 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1d t1 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2a t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2b t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2c t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2d t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2e t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2f t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2g t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2h t2 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3a t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3b t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3c t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3d t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3e t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3f t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3g t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3h t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3i t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3j t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3k t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3l t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3m t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3n t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3o t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3p t3 vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim switches
xms0 src tb0 t0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; nA through VSG of 1.5 V
xms1 src tb1 t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 src tb2 t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 src tb3 t3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trim bit inverters
xmi0p tb0 rtrim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum
xmi0n tb0 rtrim0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p tb1 rtrim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1n tb1 rtrim1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p tb2 rtrim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n tb2 rtrim2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p tb3 rtrim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3n tb3 rtrim3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output cascode
xmc  casc vbrc src vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 cascode units, four nominal cells each: the replica's density

* Steering
* The switch pair sits below the cascode, so the cascode and the sources never change state and see
* no step at count start. Transmission gates, because the cascode drain spans 0.25 to 1.38 V.
xmsrn ramp rst_b    casc vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least charge on the ramp
xmsrp ramp ramp_rst casc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmsdn dump ramp_rst casc vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the ramp side
xmsdp dump rst_b    casc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dump load
* The dump current never reaches the level. An LVT diode in weak inversion holds the dump node within
* about 0.07 V of the level at every corner, so the cascode drain barely moves when the path changes.
xmdl dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 172 nA at 0.29 to 0.36 V

* Reset
xmrst ramp ramp_rst level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 20 kohm: 70 ns into 3.6 pF, low peak into the level
xmrip rst_b ramp_rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter, balanced edges
xmrin rst_b ramp_rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ramp capacitor
* The bottom plate goes to vss: a capacitor to the level would pull the ramp current through the
* level's 30 kohm during the count and shift the level by several millivolts.
* The capacitor is sized for a column of four, whose comparators and wire add about 94 fF a channel,
* so that the column's trim sits mid-range: rtrim 11 at ss_hot and ss_cold, 7 at tt and 4 at ff_cold,
* where the single channel trims at 9, 8, 5 and 2 (column ramp and ramp benches, every leaf extracted,
* kr_irefs as a schematic). The extraction adds about 0.18 pF from the plates' metal 4 to vss.
xc1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1 $ four 0.89 pF squares, 3.6 pF
xc2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xc3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xc4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1

.ends kr_ramp
