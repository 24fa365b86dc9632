* Start-up fixture: the top, its detector, a supply ramp with no clock, and the settling measure
.include detector.spice

xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread
xdet det_a det_b 0 kr_detector vdet=0

* Supplies rise in 5 us; pins that are high follow the supply
vdda vdda 0 pwl(0 0 1u 0 6u {vdd})
vddd vddd 0 pwl(0 0 1u 0 6u {vdd})
iref vdda iref 1u
rrst vddd ramp_rst 1k
rsel7 vddd sel7 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rotrim6 vddd otrim6 1k
rotrim0 otrim0 0 1k
rotrim1 otrim1 0 1k
rotrim2 otrim2 0 1k
rotrim3 otrim3 0 1k
rotrim4 otrim4 0 1k
rotrim5 otrim5 0 1k
rrtrim3 vddd rtrim3 1k
rrtrim0 rtrim0 0 1k
rrtrim1 rtrim1 0 1k
rrtrim2 rtrim2 0 1k
ccmp cmp 0 5f
* res_xhigh_po overflows on early Newton steps without a shunt (3 uV at aout). KLU takes about a
* fifth less CPU than the default solver here.
.option rshunt=1e12 klu

* Largest time step 200 ns: at tt with every leaf extracted the settling read 22.94 us with 50 ns,
* 22.96 us with 200 ns and 22.93 us with 500 ns, in 6037, 1570 and 664 time points.
.control
tran 50n 300u 0 200n uic
let last = length(time) - 1
let below = time * (v(vdda) lt 0.9 * v(vdda)[last])
let t90 = vecmax(below)
let worst = t90
foreach node $settle_nodes
  let wave = v($node)
  let outside = time * (abs(wave - wave[last]) gt 0.01 * abs(wave[last]))
  if vecmax(outside) gt worst
    let worst = vecmax(outside)
  end
end
let settle_us = (worst - t90) * 1e6
print settle_us
.endc
