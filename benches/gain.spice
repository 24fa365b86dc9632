kilnread gain steps referred to the detector drains
.include ../circuits/kr_bias.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_comp.spice
.include detector.spice

.param sel=0 otrim=64 detac=1 detnoise=1 probev=0 probei=0

.include channel.spice

.control
set num_threads=1

* Settings: the eight taps at otrim 64, then the trim range at 43 dB
compose sels values 0 1 2 3 4 5 6 7 7 7 7
compose otrims values 64 64 64 64 64 64 64 64 0 127 64
let gdb = vector(8)
let dark = vector(3)
let k = 0
while k < 11
  let selnow = sels[k]
  let otrimnow = otrims[k]
  alterparam sel = $&selnow
  alterparam otrim = $&otrimnow
  reset
  option gminsteps=1
  * ngspice solves the operating point again for every ac, so at each gain the point that is checked
  * is the AC's own, which keepopinfo keeps in the plot before the AC plot. The trim ends need the
  * operating point alone.
  option keepopinfo
  if k < 8
    ac lin 1 100 100
    setplot previous
  else
    op
  end
  source $ROOT/benches/op_check.ngs
  if const.wild
    let const.retries = const.retries + 1
    option gminsteps=100 srcsteps=300
    if k < 8
      ac lin 1 100 100
      setplot previous
    else
      op
    end
    source $ROOT/benches/op_check.ngs
    let const.falsepoints = const.falsepoints + const.wild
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
    setplot next
    let gnow = db(v(aout)/v(det_a))

    * An AC point with no gain sits on a false operating point that the voltages above did not show.
    * It is solved again, fresh, with the spice3 gmin ladder and finer source steps.
    if gnow lt 20
      let const.retries = const.retries + 1
      reset
      option gminsteps=100 srcsteps=300
      option keepopinfo
      ac lin 1 100 100
      setplot previous
      source $ROOT/benches/op_check.ngs
      let const.falsepoints = const.falsepoints + const.wild
      setplot next
      let gnow = db(v(aout)/v(det_a))
      if gnow lt 20
        echo "no gain at sel $&selnow"
        let const.falsepoints = const.falsepoints + 1
      end
    end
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
echo "op_retries = $&const.retries"
if const.falsepoints = 0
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
