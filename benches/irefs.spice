* irefs: each copy of kr_irefs into a kr_bias, operating point
* The leaves as schematics; a configuration that lists a leaf replaces it with its extraction.
.include ../circuits/kr_bias.spice
.include ../circuits/kr_irefs.spice

vdd vdda 0 {vdd}
iref 0 iref 1u
xirefs vdda 0 iref iramp ich0 ich1 ich2 ich3 kr_irefs

* A kr_bias on every copy, each behind an ammeter
vm_ramp iramp bramp 0
xbramp vdda 0 bramp lramp vbpramp vbpcramp vbnramp vbncramp kr_bias
vm_ch0 ich0 bch0 0
xbch0 vdda 0 bch0 lch0 vbpch0 vbpcch0 vbnch0 vbncch0 kr_bias
vm_ch1 ich1 bch1 0
xbch1 vdda 0 bch1 lch1 vbpch1 vbpcch1 vbnch1 vbncch1 kr_bias
vm_ch2 ich2 bch2 0
xbch2 vdda 0 bch2 lch2 vbpch2 vbpcch2 vbnch2 vbncch2 kr_bias
vm_ch3 ich3 bch3 0
xbch3 vdda 0 bch3 lch3 vbpch3 vbpcch3 vbnch3 vbncch3 kr_bias

* Gmin and source stepping both failed at ss_cold with a copy, not an ideal source, on each kr_bias, and
* the transient fallback stopped short of the true point. With these hints on the bias lines the
* operating point converges at every corner, on the schematic bias and on the extracted one.
.nodeset v(vbncramp)=0.9 v(vbncch0)=0.9 v(vbncch1)=0.9 v(vbncch2)=0.9 v(vbncch3)=0.9
.nodeset v(vbpramp)={vdd-1.15} v(vbpch0)={vdd-1.15} v(vbpch1)={vdd-1.15} v(vbpch2)={vdd-1.15} v(vbpch3)={vdd-1.15}

.control
set num_threads=1
op
let iramp_ua = i(vm_ramp) * 1e6
let ich0_ua = i(vm_ch0) * 1e6
let ich1_ua = i(vm_ch1) * 1e6
let ich2_ua = i(vm_ch2) * 1e6
let ich3_ua = i(vm_ch3) * 1e6
print iramp_ua ich0_ua ich1_ua ich2_ua ich3_ua

* largest error of a copy
let copies = vector(5)
let copies[0] = iramp_ua
let copies[1] = ich0_ua
let copies[2] = ich1_ua
let copies[3] = ich2_ua
let copies[4] = ich3_ua
let copy_error_pct = 100 * vecmax(abs(copies - 1))
print copy_error_pct

let pin_v = v(bramp)
let iref_v = v(iref)
let vsd_v = v(vdda) - v(xirefs.pdio)
let copy_vds_v = v(xirefs.vgp) - v(xirefs.nc)
print pin_v iref_v vsd_v copy_vds_v
.endc
.end
