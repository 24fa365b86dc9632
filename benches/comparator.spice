* comparator: kr_comp's delay on a 39 mV/us ramp, counted from its static trip point, at levels over the ramp's range
.include ../circuits/kr_bias.spice
.include ../circuits/kr_comp.spice
.include wireloads.spice

vdd vdda 0 {vdd}
iref 0 iref 1u
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias
cw_level level 0 {wire_level}
cw_vbp vbp 0 {wire_vbp}
cw_vbn vbn 0 {wire_vbn}

* Inputs
* inn is held at the level under test, and the ramp reaches inp through the same source resistance.
* The servo holds out at half the supply in the operating point, so the ramp starts from the static
* trip point. Its 1 F keeps that offset fixed through the transient.
* The delay runs from the moment the inputs pass the static trip point to out at half the supply. We
* take that moment and never the input difference at the edge, because out and y kick the inputs
* through the source resistance just before the edge (about 2.6 mV at tt, extracted).
vlevel inn_src 0 0.3
rinn inn_src inn 10k
einp inp_trip inn_src servo 0 1
vramp inp_src inp_trip pwl(0 0 10n -60m 1.01u -60m 4.087u 60m)
rinp inp_src inp 10k
bservo servo_in 0 v=100*({vdd}/2-v(out))
rservo servo_in servo 1g
cservo servo 0 1

xdut vdda 0 inp inn out vbp vbpc vbn vbnc kr_comp
xload out 0 0 vdda vdda cmp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let worst = 0
let failed = 0
foreach millivolts 250 300 360 600 800 950 1100 1380
  let volts = $millivolts / 1000
  alter vlevel dc = $&volts
  op
  let trip = v(inp) - v(inn)
  let half = v(vdda) / 2
  set trip_v = "$&trip"
  set half_v = "$&half"
  tran 1n 4.1u
  let over = v(inp) - v(inn) - $trip_v
  let t_in = -1
  let t_out = -1
  meas tran start_v find v(out) at=1u
  meas tran t_in when over=0 rise=1 from=1.01u
  meas tran t_out when v(out)=$half_v rise=1 from=1.01u
  * out must sit low before the ramp and fire after the trip point
  if start_v gt 0.1 * $half_v
    let failed = 1
  end
  if t_in lt 0
    let failed = 1
  end
  if t_out lt t_in
    let failed = 1
  end
  let delay_ns = (t_out - t_in) * 1e9
  echo "delay_ns_$millivolts = $&delay_ns"
  if delay_ns gt worst
    let worst = delay_ns
  end
end
if failed eq 0
  let delay_ns = worst
  print delay_ns
end
.endc
.end
