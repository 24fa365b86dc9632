kilnread offset trim step and major carry at 43 dB from settled operating points
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=7 otrim=64 detac=1 detnoise=1 probev=0 probei=0

.include channel.spice

.control
set num_threads=1
let rail = 0

* Codes
* The carry pair comes first, and code 64's gain is the reference of the rail test. An end of the
* range whose point sits at a rail gives way to the next code inward, and the pair closes the range
* where every end code is at its rail.
compose codes values 64 63 0 16 32 127 112 96
compose groups values 0 0 1 1 1 2 2 2
let dark = vector(8)*0
let state = vector(8)*0
let found = vector(3)*0
let supply = 0
let gain64 = 0
let k = 0
while k < 8
  let group = groups[k]
  if found[group] = 0 or group = 0
    let code = codes[k]
    alterparam otrim = $&code

    * The bits of later codes are set on the sources, which spares a reset and a new parse.
    if k > 0
      let b0 = code - 2*floor(code/2)
      let b1 = floor(code/2) - 2*floor(code/4)
      let b2 = floor(code/4) - 2*floor(code/8)
      let b3 = floor(code/8) - 2*floor(code/16)
      let b4 = floor(code/16) - 2*floor(code/32)
      let b5 = floor(code/32) - 2*floor(code/64)
      let b6 = floor(code/64) - 2*floor(code/128)
      let b0 = b0*supply
      let b1 = b1*supply
      let b2 = b2*supply
      let b3 = b3*supply
      let b4 = b4*supply
      let b5 = b5*supply
      let b6 = b6*supply
      alter vot0 dc = $&b0
      alter vot1 dc = $&b1
      alter vot2 dc = $&b2
      alter vot3 dc = $&b3
      alter vot4 dc = $&b4
      alter vot5 dc = $&b5
      alter vot6 dc = $&b6
    end

    * ngspice solves the operating point again for every ac, so the point that is checked is the
    * AC's own, which keepopinfo keeps in the plot before the AC plot.
    option gminsteps=1
    option keepopinfo
    ac lin 1 100 100
    setplot previous
    source $ROOT/benches/op_check.ngs
    source $ROOT/benches/op_rail.ngs
    let supplynow = v(vdda)
    set vsupply = "$&supplynow"
    let level_lsb = (v(aout) - v(level))/3.906e-3
    set dval = "$&level_lsb"
    setplot next
    let gnow = db(v(aout)/v(det_a))
    set gval = "$&gnow"
    setplot const
    let supply = $vsupply
    let gk = $gval
    if k = 0
      let gain64 = gk
    end

    * A point is read where it is checked and has its gain, or where it lies near a rail and
    * has kept code 64's gain within 1 dB. A point at the rail of its end of the range has lost
    * that gain, and its code is not read. Anything else is solved again, fresh, with the spice3
    * gmin ladder and finer source steps, and withholds the figures if it stays so.
    let expected = group
    let attempt = 0
    let judged = 0
    while judged = 0
      let linear = gk ge 20 and ((const.wild = 0 and const.rail = 0) or (const.rail > 0 and gk ge gain64 - 1))
      let atrail = expected > 0 and const.rail = expected and gk lt gain64 - 1
      if linear or atrail or attempt = 1
        let judged = 1
      else
        let const.retries = const.retries + 1
        reset
        option gminsteps=100 srcsteps=300
        option keepopinfo
        ac lin 1 100 100
        setplot previous
        source $ROOT/benches/op_check.ngs
        source $ROOT/benches/op_rail.ngs
        let level_lsb = (v(aout) - v(level))/3.906e-3
        set dval = "$&level_lsb"
        setplot next
        let gnow = db(v(aout)/v(det_a))
        set gval = "$&gnow"
        setplot const
        let gk = $gval
        if k = 0
          let gain64 = gk
        end
        let attempt = 1
      end
    end

    if linear
      let state[k] = 1
      let dark[k] = $dval
      let found[group] = 1
      echo "dark_lsb_otrim$&code = $dval"
    else
      if atrail
        let state[k] = 2
        echo "rail at otrim $&code"
      else
        echo "no reading at otrim $&code"
        let const.falsepoints = const.falsepoints + 1
      end
    end
  end
  let k = k + 1
end

* Ends of the read range
let low = 1
let low_code = 63
let high = 0
let high_code = 64
let k = 4
while k > 1
  if state[k] = 1
    let low = k
    let low_code = codes[k]
  end
  let k = k - 1
end
let k = 7
while k > 4
  if state[k] = 1
    let high = k
    let high_code = codes[k]
  end
  let k = k - 1
end

* Figures, withheld after a false point so that the rows fail
echo "op_retries = $&const.retries"
if const.falsepoints = 0 and state[0] = 1 and state[1] = 1
  let step = (dark[high] - dark[low])/(high_code - low_code)
  let carry_step = dark[0] - dark[1]
  let carry = carry_step/step
  echo "step_low_otrim = $&low_code"
  echo "step_high_otrim = $&high_code"
  echo "step_lsb = $&step"
  echo "carry_step_lsb = $&carry_step"
  echo "carry_steps = $&carry"
end
.endc
.end
