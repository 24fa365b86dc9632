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
let dc_db = 0

* A false point can keep every node inside the rails and still leave the loop with no gain, so
* a loop under 40 dB at DC is solved again, fresh, with the spice3 gmin ladder and finer source steps.
* The options follow each reset, which drops them.
let attempt = 0
while const.attempt lt 2 and const.dc_db lt 40
  if const.attempt = 1
    let const.retries = const.retries + 1
  end

  * Voltage injection
  alterparam probev = 1
  alterparam probei = 0
  reset
  if const.attempt = 1
    option gminsteps=100 srcsteps=300
  else
    option gminsteps=1
  end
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
  if const.attempt = 1
    option gminsteps=100 srcsteps=300
  else
    option gminsteps=1
  end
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
  let const.dc_db = loop_db[0]
  let const.attempt = const.attempt + 1
end
echo "op_retries = $&const.retries"

* Figures, withheld after a false point or a loop with no gain
if const.falsepoints = 0 and const.dc_db gt 40
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let dc_db = const.dc_db
  echo "ugf_hz = $&ugf"
  echo "pm_deg = $&pm"
  echo "loop_dc_db = $&dc_db"
end
.endc
.end
