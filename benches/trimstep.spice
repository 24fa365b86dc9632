kilnread offset trim step at 43 dB from settled operating points
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=7 otrim=0 detac=1 detnoise=1 probev=0 probei=0

.include channel.spice

.control
set num_threads=1

* Both ends of the range and both sides of the major carry
compose otrims values 0 1 63 64 126 127
let dark = vector(6)
let k = 0
while k < 6
  let otrimnow = otrims[k]
  alterparam otrim = $&otrimnow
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
  let level_lsb = (v(aout) - v(level))/3.906e-3
  set dval = "$&level_lsb"
  ac lin 1 100 100
  let gnow = db(v(aout)/v(det_a))

  * An AC point with no gain sits on a false operating point that the voltages above did not show.
  * It is solved again, fresh, with the spice3 gmin ladder and finer source steps.
  if gnow lt 20
    let const.retries = const.retries + 1
    reset
    option gminsteps=100 srcsteps=300
    op
    source $ROOT/benches/op_check.ngs
    let const.falsepoints = const.falsepoints + const.wild
    let level_lsb = (v(aout) - v(level))/3.906e-3
    set dval = "$&level_lsb"
    ac lin 1 100 100
    let gnow = db(v(aout)/v(det_a))
    if gnow lt 20
      echo "no gain at otrim $&otrimnow"
      let const.falsepoints = const.falsepoints + 1
    end
  end
  echo "dark_lsb_otrim$&otrimnow = $dval"
  setplot const
  let dark[k] = $dval
  let k = k + 1
end

* Figures, withheld after a false point so that the row fails
echo "op_retries = $&const.retries"
if const.falsepoints = 0
  let step = (dark[5] - dark[0])/127
  let low_step = dark[1] - dark[0]
  let carry_step = dark[3] - dark[2]
  let high_step = dark[5] - dark[4]
  let errors = vector(3)
  let errors[0] = abs(low_step - step)
  let errors[1] = abs(carry_step - step)
  let errors[2] = abs(high_step - step)
  let step_error = vecmax(errors)
  echo "step_lsb = $&step"
  echo "low_step_lsb = $&low_step"
  echo "carry_step_lsb = $&carry_step"
  echo "high_step_lsb = $&high_step"
  echo "step_error_lsb = $&step_error"
end
.endc
.end
