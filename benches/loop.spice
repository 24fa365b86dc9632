kilnread main amplifier loop gain at 36 dB
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=0 otrim=64 detac=0 detnoise=1 probev=1 probei=0

.include channel.spice

.control
set num_threads=1
let tv = 0

* Voltage injection
alterparam probev = 1
alterparam probei = 0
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
ac dec 40 10 100meg
let const.tv = -v(aout_core)/v(aout)

* Current injection
alterparam probev = 0
alterparam probei = 1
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
ac dec 40 10 100meg
let ti = (1 + i(vprobe))/(-i(vprobe))

* Loop gain from both runs, positive at DC for negative feedback
let tv = const.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm = 180 + phase_ugf
let dc_db = loop_db[0]

* Figures, withheld after a false point or a loop with no gain
if const.falsepoints = 0 and dc_db gt 40
  echo "ugf_hz = $&ugf"
  echo "pm_deg = $&pm"
  echo "loop_dc_db = $&dc_db"
end
.endc
.end
