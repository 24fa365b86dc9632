kilnread closed-loop bandwidth at 43 dB from the detector source
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=7 otrim=64 detac=1 detnoise=1 probev=0 probei=0

.include channel.spice

.control
set num_threads=1
op
source $ROOT/benches/op_check.ngs
if const.wild
  let const.retries = const.retries + 1
  option gminsteps=100 srcsteps=300
  op
  source $ROOT/benches/op_check.ngs
  let const.falsepoints = const.falsepoints + const.wild
end
ac dec 40 10 10meg
let gain = db(v(aout))
meas ac gain_low find gain at=100

* An AC point with no gain sits on a false operating point that the check above did not show.
* It is solved again, fresh, with the spice3 gmin ladder and finer source steps.
if gain_low lt 20
  let const.retries = const.retries + 1
  reset
  option gminsteps=100 srcsteps=300
  op
  source $ROOT/benches/op_check.ngs
  let const.falsepoints = const.falsepoints + const.wild
  ac dec 40 10 10meg
  let gain = db(v(aout))
  meas ac gain_low find gain at=100
end
let edge = gain_low - 3
meas ac f3db when gain=edge fall=1

* Figures, withheld after a false point or an AC point with no gain
if const.falsepoints = 0 and gain_low gt 20
  echo "f3db_hz = $&f3db"
end
.endc
.end
