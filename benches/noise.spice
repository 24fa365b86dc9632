kilnread input-referred noise at 43 dB and 10 kHz
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=7 otrim=64 added=0 detac=1 detnoise=0 probev=0 probei=0

.include channel.spice

* Added res_xhigh_po thermal noise
* The kit's res_xhigh_po body is a behavioural resistor and makes no noise in .noise (resnoise
* bench: 1.7 nV/rtHz instead of 129 nV/rtHz for 1 Mohm). Each segment therefore gets a noisy copy of
* its own resistance in parallel with a noiseless negative copy: the two cancel in every analysis,
* and .noise carries the 4kT/R current to aout through the segment's own transfer function.
* The resistances are taken from the operating point before the noise run.
.param r_ns0=1meg r_ns1=1meg r_ns2=1meg r_ns3=1meg r_ns4=1meg r_ns5=1meg r_ns6=1meg r_ns7=1meg r_ns8=1meg r_ns9=1meg r_ns10=1meg r_ns11=1meg r_ps0=1meg r_ps1=1meg r_ps2=1meg r_ps3=1meg r_ps4=1meg r_ps5=1meg r_ps6=1meg r_ps7=1meg r_ps8=1meg r_ps9=1meg r_ps10=1meg r_ps11=1meg
rnz_ns0 pre_sig_net xnet.ns7 {r_ns0} noisy={added}
rnc_ns0 pre_sig_net xnet.ns7 {-r_ns0} noisy=0
rnz_ns1 xnet.ns7 xnet.ns6 {r_ns1} noisy={added}
rnc_ns1 xnet.ns7 xnet.ns6 {-r_ns1} noisy=0
rnz_ns2 xnet.ns6 xnet.ns5 {r_ns2} noisy={added}
rnc_ns2 xnet.ns6 xnet.ns5 {-r_ns2} noisy=0
rnz_ns3 xnet.ns5 xnet.ns4 {r_ns3} noisy={added}
rnc_ns3 xnet.ns5 xnet.ns4 {-r_ns3} noisy=0
rnz_ns4 xnet.ns4 xnet.ns3 {r_ns4} noisy={added}
rnc_ns4 xnet.ns4 xnet.ns3 {-r_ns4} noisy=0
rnz_ns5 xnet.ns3 xnet.ns2 {r_ns5} noisy={added}
rnc_ns5 xnet.ns3 xnet.ns2 {-r_ns5} noisy=0
rnz_ns6 xnet.ns2 xnet.ns1 {r_ns6} noisy={added}
rnc_ns6 xnet.ns2 xnet.ns1 {-r_ns6} noisy=0
rnz_ns7 xnet.ns1 xnet.ns0 {r_ns7} noisy={added}
rnc_ns7 xnet.ns1 xnet.ns0 {-r_ns7} noisy=0
rnz_ns8 xnet.ns0 xnet.nst1 {r_ns8} noisy={added}
rnc_ns8 xnet.ns0 xnet.nst1 {-r_ns8} noisy=0
rnz_ns9 xnet.nst1 xnet.nst2 {r_ns9} noisy={added}
rnc_ns9 xnet.nst1 xnet.nst2 {-r_ns9} noisy=0
rnz_ns10 xnet.nst2 xnet.nst3 {r_ns10} noisy={added}
rnc_ns10 xnet.nst2 xnet.nst3 {-r_ns10} noisy=0
rnz_ns11 xnet.nst3 aout {r_ns11} noisy={added}
rnc_ns11 xnet.nst3 aout {-r_ns11} noisy=0
rnz_ps0 pre_ref_net xnet.ps7 {r_ps0} noisy={added}
rnc_ps0 pre_ref_net xnet.ps7 {-r_ps0} noisy=0
rnz_ps1 xnet.ps7 xnet.ps6 {r_ps1} noisy={added}
rnc_ps1 xnet.ps7 xnet.ps6 {-r_ps1} noisy=0
rnz_ps2 xnet.ps6 xnet.ps5 {r_ps2} noisy={added}
rnc_ps2 xnet.ps6 xnet.ps5 {-r_ps2} noisy=0
rnz_ps3 xnet.ps5 xnet.ps4 {r_ps3} noisy={added}
rnc_ps3 xnet.ps5 xnet.ps4 {-r_ps3} noisy=0
rnz_ps4 xnet.ps4 xnet.ps3 {r_ps4} noisy={added}
rnc_ps4 xnet.ps4 xnet.ps3 {-r_ps4} noisy=0
rnz_ps5 xnet.ps3 xnet.ps2 {r_ps5} noisy={added}
rnc_ps5 xnet.ps3 xnet.ps2 {-r_ps5} noisy=0
rnz_ps6 xnet.ps2 xnet.ps1 {r_ps6} noisy={added}
rnc_ps6 xnet.ps2 xnet.ps1 {-r_ps6} noisy=0
rnz_ps7 xnet.ps1 xnet.ps0 {r_ps7} noisy={added}
rnc_ps7 xnet.ps1 xnet.ps0 {-r_ps7} noisy=0
rnz_ps8 xnet.ps0 xnet.pst1 {r_ps8} noisy={added}
rnc_ps8 xnet.ps0 xnet.pst1 {-r_ps8} noisy=0
rnz_ps9 xnet.pst1 xnet.pst2 {r_ps9} noisy={added}
rnc_ps9 xnet.pst1 xnet.pst2 {-r_ps9} noisy=0
rnz_ps10 xnet.pst2 xnet.pst3 {r_ps10} noisy={added}
rnc_ps10 xnet.pst2 xnet.pst3 {-r_ps10} noisy=0
rnz_ps11 xnet.pst3 level {r_ps11} noisy={added}
rnc_ps11 xnet.pst3 level {-r_ps11} noisy=0

.control
set num_threads=1

* Segment resistances from the string currents
op
source $ROOT/benches/op_check.ngs
if const.wild
  let const.retries = const.retries + 1
  option gminsteps=100 srcsteps=300
  op
  source $ROOT/benches/op_check.ngs
  let const.falsepoints = const.falsepoints + const.wild
end
let i_sig = i(vam_sig)
let i_ref = i(vam_ref)
let r = (v(pre_sig_net) - v(xnet.ns7))/i_sig
set r_ns0 = "$&r"
let r = (v(xnet.ns7) - v(xnet.ns6))/i_sig
set r_ns1 = "$&r"
let r = (v(xnet.ns6) - v(xnet.ns5))/i_sig
set r_ns2 = "$&r"
let r = (v(xnet.ns5) - v(xnet.ns4))/i_sig
set r_ns3 = "$&r"
let r = (v(xnet.ns4) - v(xnet.ns3))/i_sig
set r_ns4 = "$&r"
let r = (v(xnet.ns3) - v(xnet.ns2))/i_sig
set r_ns5 = "$&r"
let r = (v(xnet.ns2) - v(xnet.ns1))/i_sig
set r_ns6 = "$&r"
let r = (v(xnet.ns1) - v(xnet.ns0))/i_sig
set r_ns7 = "$&r"
let r = (v(xnet.ns0) - v(xnet.nst1))/i_sig
set r_ns8 = "$&r"
let r = (v(xnet.nst1) - v(xnet.nst2))/i_sig
set r_ns9 = "$&r"
let r = (v(xnet.nst2) - v(xnet.nst3))/i_sig
set r_ns10 = "$&r"
let r = (v(xnet.nst3) - v(aout))/i_sig
set r_ns11 = "$&r"
let r = (v(pre_ref_net) - v(xnet.ps7))/i_ref
set r_ps0 = "$&r"
let r = (v(xnet.ps7) - v(xnet.ps6))/i_ref
set r_ps1 = "$&r"
let r = (v(xnet.ps6) - v(xnet.ps5))/i_ref
set r_ps2 = "$&r"
let r = (v(xnet.ps5) - v(xnet.ps4))/i_ref
set r_ps3 = "$&r"
let r = (v(xnet.ps4) - v(xnet.ps3))/i_ref
set r_ps4 = "$&r"
let r = (v(xnet.ps3) - v(xnet.ps2))/i_ref
set r_ps5 = "$&r"
let r = (v(xnet.ps2) - v(xnet.ps1))/i_ref
set r_ps6 = "$&r"
let r = (v(xnet.ps1) - v(xnet.ps0))/i_ref
set r_ps7 = "$&r"
let r = (v(xnet.ps0) - v(xnet.pst1))/i_ref
set r_ps8 = "$&r"
let r = (v(xnet.pst1) - v(xnet.pst2))/i_ref
set r_ps9 = "$&r"
let r = (v(xnet.pst2) - v(xnet.pst3))/i_ref
set r_ps10 = "$&r"
let r = (v(xnet.pst3) - v(level))/i_ref
set r_ps11 = "$&r"
alterparam r_ns0 = $r_ns0
alterparam r_ns1 = $r_ns1
alterparam r_ns2 = $r_ns2
alterparam r_ns3 = $r_ns3
alterparam r_ns4 = $r_ns4
alterparam r_ns5 = $r_ns5
alterparam r_ns6 = $r_ns6
alterparam r_ns7 = $r_ns7
alterparam r_ns8 = $r_ns8
alterparam r_ns9 = $r_ns9
alterparam r_ns10 = $r_ns10
alterparam r_ns11 = $r_ns11
alterparam r_ps0 = $r_ps0
alterparam r_ps1 = $r_ps1
alterparam r_ps2 = $r_ps2
alterparam r_ps3 = $r_ps3
alterparam r_ps4 = $r_ps4
alterparam r_ps5 = $r_ps5
alterparam r_ps6 = $r_ps6
alterparam r_ps7 = $r_ps7
alterparam r_ps8 = $r_ps8
alterparam r_ps9 = $r_ps9
alterparam r_ps10 = $r_ps10
alterparam r_ps11 = $r_ps11

* Gain from the drains, at 10 kHz and at each point of the spectrum
reset
option gminsteps=1
op
source $ROOT/benches/op_check.ngs
if const.wild
  let const.retries = const.retries + 1
  option gminsteps=100 srcsteps=300
  op
  source $ROOT/benches/op_check.ngs
  let const.falsepoints = const.falsepoints + const.wild
end
* ngspice solves the operating point again for every ac and noise analysis, so each spectrum is one
* sweep at one decade a point. The noisy segment copies cancel in the AC solution, so one gain sweep
* serves both noise runs.
ac dec 1 100 1meg
let points = length(frequency)
let gain = mag(v(aout)[2]/v(det_a)[2])
set gain = "$&gain"
let g_100 = mag(v(aout)[0]/v(det_a)[0])
set g_100 = "$&g_100"
let g_1k = mag(v(aout)[1]/v(det_a)[1])
set g_1k = "$&g_1k"
let g_100k = mag(v(aout)[3]/v(det_a)[3])
set g_100k = "$&g_100k"
let g_1meg = mag(v(aout)[4]/v(det_a)[4])
set g_1meg = "$&g_1meg"
set points = "$&points"

* Model noise alone
noise v(aout) v.xdet.vsrc_a lin 1 10k 10k
let model = 1e9*onoise_spectrum/$gain
set model = "$&model"

* With the added segment noise, at 100 Hz, 1 kHz, 10 kHz, 100 kHz and 1 MHz
alterparam added = 1
reset
option gminsteps=1
op
source $ROOT/benches/op_check.ngs
if const.wild
  let const.retries = const.retries + 1
  option gminsteps=100 srcsteps=300
  op
  source $ROOT/benches/op_check.ngs
  let const.falsepoints = const.falsepoints + const.wild
end
noise v(aout) v.xdet.vsrc_a dec 1 100 1meg
* A sweep ends in the plot of its integrated noise; the spectrum is the plot before it.
setplot previous
let total = 1e9*onoise_spectrum[2]/$gain
* Figures, withheld after a false point, an AC point with no gain or a sweep of other points
if const.falsepoints = 0 and $gain gt 10 and $points = 5 and length(onoise_spectrum) = 5
  echo "input_nv = $&total"
  echo "input_nv_model = $model"

  * Spectrum for the datasheet, each point against its own gain
  let density = 1e9*onoise_spectrum[0]/$g_100
  echo "spectrum_nv_100 = $&density"
  let density = 1e9*onoise_spectrum[1]/$g_1k
  echo "spectrum_nv_1k = $&density"
  echo "spectrum_nv_10k = $&total"
  let density = 1e9*onoise_spectrum[3]/$g_100k
  echo "spectrum_nv_100k = $&density"
  let density = 1e9*onoise_spectrum[4]/$g_1meg
  echo "spectrum_nv_1meg = $&density"
end
.endc
.end
