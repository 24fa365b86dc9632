* kr_comp: rail-to-rail continuous-time comparator

.subckt kr_comp vdda vss inp inn out vbp vbpc vbn vbnc

* Tails
* Plain mirrors without cascodes: the tails need only about 0.15 V, which lets the two pairs overlap
* between 0.8 and 0.95 V at 1.62 V. The tails copy the bias units at their own width, because a widened
* device falls in another width bin: single W=16 and W=8 devices carried 3.2 and 4.9 uA (operating point
* at 0.9 V input, tt, schematic). Eight units a tail, not four: the extracted wiring on the first gain
* node (about 20 fF) and on y (about 30 fF) took the delay at 0.25 V from 48 to 110 ns with four, and the
* doubled currents bring it back to 81 ns (tt, extracted).
xmtp tp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight PMOS bias units, 8 uA
xmtn tn vbn vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight NMOS bias units, 8 uA

* NMOS pair, works from about 0.8 V to the top
* Each side is two units, so the layout can interdigitate the pair as A B B A.
xm1 pa inp tn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, weak inversion at 4 uA, most gm
xm2 pb inn tn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xm1

* PMOS pair, works from the bottom to about 0.95 V
* LVT devices keep the tail at 0.25 V input below vdda - 0.25 V at ss_cold.
xm3 nc inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, weak inversion at 4 uA
xm4 nb inn tp vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xm3

* Loads and summing mirrors
* pa carries I1 + I4 and nc carries I2 + I3, so the output node sees (I1 - I2) + (I4 - I3) whichever
* pair is on. LVT diodes keep the pair drains clear of the inputs at the ends of the range.
xmpa  pa pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, I1 + I4
xmpb  pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, I2
xmpb2 nc pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies I2 into nc
xmnc  nc nc vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, I2 + I3
xmnb  nb nb vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, I4
xmnb2 pa nb vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies I4 into pa

* First gain node
xmpx x pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies I1 + I4
xmnx x nc vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies I2 + I3

* Second gain stage
xmg  y x   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ LVT, low trip point on the first node; minimum width, little Miller charge
xmgl y vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two PMOS bias units, 2 uA

* Output inverter
* L=0.25 is the shortest gate whose contact pad clears its neighbours' pads in a shared-diffusion row.
xmop out y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one logic input
xmon out y vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half the PMOS width

.ends kr_comp
