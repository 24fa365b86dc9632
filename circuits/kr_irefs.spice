* kr_irefs: 1 uA copies of iref for the ramp's bias and each channel's bias

.subckt kr_irefs vdda vss iref iramp ich0 ich1 ich2 ich3

* NMOS diode
* A low-voltage cascode closed through a resistor: the cascode's gate is iref itself and the mirror
* gate sits 0.2 V lower, so the stack keeps about 0.2 V of VDS with no bias line from outside.
xr_n   iref vgn vss sky130_fd_pr__res_high_po w=0.35 l=215 $ about 200 kohm: 0.2 V at 1 uA
xmn_dc vgn iref ndio vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode, as in kr_bias
xmn_d1 ndio vgn ndio_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four levels of four units: the units' W/L, so 1 uA/sq, with a quarter of one unit's mismatch
xmn_d2 ndio_1 vgn ndio_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d3 ndio_2 vgn ndio_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d4 ndio_3 vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS copy into the PMOS diode
* Its drain is the PMOS mirror gate, not the cascode gate below it, which leaves the copy 0.45 V
* at ss_cold, where the PMOS diode takes 1.17 V of the 1.62 V supply (operating point, schematic).
xmn_cc vgp iref nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xmn_c1 nc vgn nc_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units, as the diode
xmn_c2 nc_1 vgn nc_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c3 nc_2 vgn nc_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c4 nc_3 vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate
* One unit current through 200 kohm and a replica of the cascode, as in kr_bias. The sink needs no
* precision, because 5% of its current moves the gate by 10 mV.
xmn_b  vgpc vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NMOS unit, about 1 uA
xmp_b  vgpc vgpc nb vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the PMOS cascode
xr_p   vdda nb vss sky130_fd_pr__res_high_po w=0.35 l=215 $ about 200 kohm: 0.2 V of VSD for the stacks

* PMOS diode
xmp_dc vgp vgpc pdio vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, the diode closed from its drain
xmp_d1 pdio_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four levels of four units: 0.5 uA/sq as in kr_bias
xmp_d2 pdio_2 vgp pdio_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_d3 pdio_3 vgp pdio_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_d4 pdio vgp pdio_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Copies
* Sixteen units a mirror device hold each copy to 1.3% sigma of iref, both stages included (tt, 40
* mismatch samples, schematic), which adds to the ramp's own mismatch in quadrature. Each copy stays
* within 1% of 1 uA from 0 to 1.39 V at ss_hot and to 1.43 V at ss_cold (dc sweep, schematic), and a
* kr_bias input sits at 0.63 to 0.68 V (irefs bench, extracted kr_bias).
xmp_rampc iramp vgpc pramp vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xmp_ramp_1 pramp_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sixteen units, as the diode
xmp_ramp_2 pramp_2 vgp pramp_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ramp_3 pramp_3 vgp pramp_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ramp_4 pramp vgp pramp_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch0c ich0 vgpc pch0 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch0_1 pch0_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch0_2 pch0_2 vgp pch0_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch0_3 pch0_3 vgp pch0_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch0_4 pch0 vgp pch0_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch1c ich1 vgpc pch1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch1_1 pch1_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch1_2 pch1_2 vgp pch1_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch1_3 pch1_3 vgp pch1_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch1_4 pch1 vgp pch1_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch2c ich2 vgpc pch2 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch2_1 pch2_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch2_2 pch2_2 vgp pch2_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch2_3 pch2_3 vgp pch2_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch2_4 pch2 vgp pch2_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch3c ich3 vgpc pch3 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch3_1 pch3_1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch3_2 pch3_2 vgp pch3_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch3_3 pch3_3 vgp pch3_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ch3_4 pch3 vgp pch3_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kr_irefs
