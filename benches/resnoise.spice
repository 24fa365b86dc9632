kilnread res_xhigh_po thermal noise check, 1 Mohm at 10 kHz
.option rshunt=1e12

* 1 Mohm of res_xhigh_po driven by a test current, against the 4kTR it should show
iin 0 node dc 1u ac 1
xr node 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=317.1
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let ohms = v(node)/1u
let expected = 1e9*sqrt(4*1.380649e-23*v(kelvin)*ohms)
set expected_nv = "$&expected"
set ohms = "$&ohms"
noise v(node) iin lin 1 10k 10k
setplot noise1
let model = 1e9*onoise_spectrum
echo "resistance_ohm = $ohms"
echo "expected_nv = $expected_nv"
echo "model_nv = $&model"
.endc
.end
