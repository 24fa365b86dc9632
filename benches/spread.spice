kilnread untrimmed dark level at 43 dB and otrim 64
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice
.include wireloads.spice

.param sel=7 otrim=64

* Supply and reference
vdda vdda 0 {vdd}
iref vdda iref dc 1u

* Channel
xdet det_a det_b 0 kr_detector vdet=0 acmag=0
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias
cw_level level 0 {wire_level}
cw_vbp vbp 0 {wire_vbp}
cw_vbn vbn 0 {wire_vbn}
xcore vdda 0 det_a det_b pre_sig pre_ref inp inn aout vbp vbpc kr_core
xdac vdda 0 ot0 ot1 ot2 ot3 ot4 ot5 ot6 pre_sig pre_ref vbn vbnc kr_trimdac
xnet vdda 0 pre_sig pre_ref level aout inp inn sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 kr_gainnet

* Next stage, with the ramp held at the level as between conversions
xcomp vdda 0 level aout cmp vbp vbpc vbn vbnc kr_comp

* Wire loads
cw_pre_sig pre_sig 0 {wire_pre_sig}
cw_pre_ref pre_ref 0 {wire_pre_ref}
cw_inp inp 0 {wire_inp}
cw_inn inn 0 {wire_inn}
cw_aout aout 0 {wire_aout}

* Offset trim, binary from otrim
vot0 ot0s 0 {vdd*(floor(otrim/1)%2)}
vot1 ot1s 0 {vdd*(floor(otrim/2)%2)}
vot2 ot2s 0 {vdd*(floor(otrim/4)%2)}
vot3 ot3s 0 {vdd*(floor(otrim/8)%2)}
vot4 ot4s 0 {vdd*(floor(otrim/16)%2)}
vot5 ot5s 0 {vdd*(floor(otrim/32)%2)}
vot6 ot6s 0 {vdd*(floor(otrim/64)%2)}
rot0 ot0s ot0 1k
rot1 ot1s ot1 1k
rot2 ot2s ot2 1k
rot3 ot3s ot3 1k
rot4 ot4s ot4 1k
rot5 ot5s ot5 1k
rot6 ot6s ot6 1k

* Gain select, one-hot from sel
vsl0 sl0s 0 {sel == 0 ? vdd : 0}
vsl1 sl1s 0 {sel == 1 ? vdd : 0}
vsl2 sl2s 0 {sel == 2 ? vdd : 0}
vsl3 sl3s 0 {sel == 3 ? vdd : 0}
vsl4 sl4s 0 {sel == 4 ? vdd : 0}
vsl5 sl5s 0 {sel == 5 ? vdd : 0}
vsl6 sl6s 0 {sel == 6 ? vdd : 0}
vsl7 sl7s 0 {sel == 7 ? vdd : 0}
rsl0 sl0s sl0 1k
rsl1 sl1s sl1 1k
rsl2 sl2s sl2 1k
rsl3 sl3s sl3 1k
rsl4 sl4s sl4 1k
rsl5 sl5s sl5 1k
rsl6 sl6s sl6 1k
rsl7 sl7s sl7 1k

* Solver
* The res_xhigh_po body is a behavioural resistor that admits false operating points far
* beyond the rails, so every node gets a 1 Tohm shunt and the network starts near its point.
* KLU solves the point in about half the CPU of the default solver, to the same digits
.option rshunt=1e12 klu
.nodeset v(level)=0.3 v(aout)=0.35 v(inp)=0.21 v(inn)=0.21 v(pre_sig)=0.2 v(pre_ref)=0.2
.nodeset v(xnet.ns0)=0.21 v(xnet.ns1)=0.21 v(xnet.ns2)=0.21 v(xnet.ns3)=0.21
.nodeset v(xnet.ns4)=0.21 v(xnet.ns5)=0.21 v(xnet.ns6)=0.21 v(xnet.ns7)=0.21
.nodeset v(xnet.ps0)=0.21 v(xnet.ps1)=0.21 v(xnet.ps2)=0.21 v(xnet.ps3)=0.21
.nodeset v(xnet.ps4)=0.21 v(xnet.ps5)=0.21 v(xnet.ps6)=0.21 v(xnet.ps7)=0.21
.nodeset v(xnet.nst1)=0.25 v(xnet.nst2)=0.28 v(xnet.nst3)=0.32
.nodeset v(xnet.pst1)=0.23 v(xnet.pst2)=0.26 v(xnet.pst3)=0.28
* Joints inside each quarter of the top strings, on a straight line between the quarter's ends
.nodeset v(xnet.nst1_1)=0.22 v(xnet.nst1_2)=0.23 v(xnet.nst1_3)=0.24 v(xnet.nst2_1)=0.2575 v(xnet.nst2_2)=0.265 v(xnet.nst2_3)=0.2725
.nodeset v(xnet.nst3_1)=0.29 v(xnet.nst3_2)=0.3 v(xnet.nst3_3)=0.31 v(xnet.nst4_1)=0.3275 v(xnet.nst4_2)=0.335 v(xnet.nst4_3)=0.3425
.nodeset v(xnet.pst1_1)=0.215 v(xnet.pst1_2)=0.22 v(xnet.pst1_3)=0.225 v(xnet.pst2_1)=0.2375 v(xnet.pst2_2)=0.245 v(xnet.pst2_3)=0.2525
.nodeset v(xnet.pst3_1)=0.265 v(xnet.pst3_2)=0.27 v(xnet.pst3_3)=0.275 v(xnet.pst4_1)=0.285 v(xnet.pst4_2)=0.29 v(xnet.pst4_3)=0.295

.control
set num_threads=1
* const.wild must exist before the first analysis for op_check.ngs to set it, and so must the count of
* retries, which the second op's new plot reaches only in the const plot
let wild = 0
let retries = 0
option gminsteps=1
op

* Operating point check
* A false point is solved again with the spice3 gmin ladder. If that one is off too, no
* figure is printed, so the row fails.
source $ROOT/benches/op_check.ngs
if const.wild
  let const.retries = 1
  option gminsteps=100
  op
  source $ROOT/benches/op_check.ngs
end
echo "op_retries = $&const.retries"

if const.wild
  echo "false operating point: no dark level printed"
else
  let dark = (v(aout) - v(level)) / 3.90625m
  let vout = v(aout)
  let vlevel = v(level)
  echo "op_aout = $&vout"
  echo "op_level = $&vlevel"
  echo "dark_lsb = $&dark"
end
.endc
.end
