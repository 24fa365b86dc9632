kilnread gain steps referred to the detector drains
.include ../circuits/kr_bias.spice
.include ../circuits/kr_preamp.spice
.include ../circuits/kr_ota.spice
.include ../circuits/kr_core.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=0 otrim=64

* Supply and reference
vdda vdda 0 {vdd}
iref vdda iref dc 1u

* Channel
xdet det_a det_b 0 kr_detector vdet=0 acmag=1
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias
xcore vdda 0 det_a det_b pre_sig pre_ref inp inn aout vbp vbpc vbn vbnc kr_core
xdac vdda 0 ot0 ot1 ot2 ot3 ot4 ot5 ot6 pre_sig pre_ref vbn vbnc kr_trimdac
xnet vdda 0 pre_sig pre_ref level aout inp inn sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 kr_gainnet

* Next stage, with the ramp held at the level as between conversions
xcomp vdda 0 level aout cmp vbp vbpc vbn vbnc kr_comp
cw_aout aout 0 0.15p $ wire-load estimate: core to comparator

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
* The res_xhigh_po body is a behavioural resistor. Its expression overflows when an early Newton
* step throws a string node far off, and it admits false operating points tens of volts away, so
* every node gets a 1 Tohm shunt and the network starts from a guess near its operating point.
.option rshunt=1e12
.nodeset v(level)=0.3 v(aout)=0.35 v(inp)=0.21 v(inn)=0.21 v(pre_sig)=0.2 v(pre_ref)=0.2
.nodeset v(xnet.ns0)=0.21 v(xnet.ns1)=0.21 v(xnet.ns2)=0.21 v(xnet.ns3)=0.21
.nodeset v(xnet.ns4)=0.21 v(xnet.ns5)=0.21 v(xnet.ns6)=0.21 v(xnet.ns7)=0.21
.nodeset v(xnet.ps0)=0.21 v(xnet.ps1)=0.21 v(xnet.ps2)=0.21 v(xnet.ps3)=0.21
.nodeset v(xnet.ps4)=0.21 v(xnet.ps5)=0.21 v(xnet.ps6)=0.21 v(xnet.ps7)=0.21
.nodeset v(xnet.nst1)=0.25 v(xnet.nst2)=0.28 v(xnet.nst3)=0.32
.nodeset v(xnet.pst1)=0.23 v(xnet.pst2)=0.26 v(xnet.pst3)=0.28

.control
set num_threads=1

* Settings: the eight taps at otrim 64, then the trim range at 43 dB
compose sels values 0 1 2 3 4 5 6 7 7 7 7
compose otrims values 64 64 64 64 64 64 64 64 0 127 64
let gdb = vector(8)
let dark = vector(3)
let falsepoints = 0
let retries = 0
let k = 0
while k < 11
  let selnow = sels[k]
  let otrimnow = otrims[k]
  alterparam sel = $&selnow
  alterparam otrim = $&otrimnow
  reset
  option gminsteps=1
  op

  * Operating point check
  * The res_xhigh_po body turns negative far beyond the rails, so source stepping can end on a
  * false point with string nodes at hundreds of megavolts and aout above the supply. Such a point
  * is solved again with the spice3 gmin ladder, which found the true one in that case.
  let wild = v(aout) lt 0 or v(aout) gt v(vdda) or v(level) lt 0 or v(level) gt v(vdda)
  let wild = wild or abs(v(xnet.nst1)) gt v(vdda) or abs(v(xnet.nst3)) gt v(vdda)
  let wild = wild or abs(v(xnet.pst1)) gt v(vdda) or abs(v(xnet.pst3)) gt v(vdda)
  if wild
    let retries = retries + 1
    option gminsteps=100
    op
    let wild = v(aout) lt 0 or v(aout) gt v(vdda) or v(level) lt 0 or v(level) gt v(vdda)
    let wild = wild or abs(v(xnet.nst1)) gt v(vdda) or abs(v(xnet.nst3)) gt v(vdda)
    let wild = wild or abs(v(xnet.pst1)) gt v(vdda) or abs(v(xnet.pst3)) gt v(vdda)
  end
  if wild
    echo "false operating point at sel $&selnow, otrim $&otrimnow"
    let falsepoints = falsepoints + 1
  end

  if k = 0
    let vtail = v(xcore.xpre.tail)
    let vsig = v(pre_sig)
    let vref = v(pre_ref)
    let vlevel = v(level)
    let vinp = v(inp)
    echo "op_tail = $&vtail"
    echo "op_pre_sig = $&vsig"
    echo "op_pre_ref = $&vref"
    echo "op_level = $&vlevel"
    echo "op_inp = $&vinp"
  end
  if k < 8
    let vout = v(aout)
    echo "op_aout_sel$&k = $&vout"
    ac lin 1 100 100
    let gnow = db(v(aout)/v(det_a))
    set gval = "$&gnow"
    if k = 0
      let pnow = mag((v(pre_ref) - v(pre_sig))/v(det_a))
      echo "preamp_gain = $&pnow"
    end
    setplot const
    let gdb[k] = $gval
  else
    let dark[k - 8] = (v(aout) - v(level))/3.906e-3
  end
  let k = k + 1
end

* Figures, withheld after a false point so that the rows fail
echo "op_retries = $&retries"
if falsepoints = 0
  let steps = gdb[1,7] - gdb[0,6]
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  echo "step_min_db = $&step_min"
  echo "step_max_db = $&step_max"
  let g = 0
  while g < 8
    let gnow = gdb[g]
    echo "gain_db_sel$&g = $&gnow"
    let g = g + 1
  end
  * Offset trim step at 43 dB, from the dark level at both ends of the trim range
  let trim_step = (dark[1] - dark[0])/127
  let dark64 = dark[2]
  echo "trim_step_lsb = $&trim_step"
  echo "dark_level_lsb = $&dark64"
end
.endc
.end
