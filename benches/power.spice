* power: analog supply power over one dark conversion at 43 dB, kr_ctrl co-simulated in Icarus
.include ../circuits/kilnread.spice
.include ../benches/detector.spice
.include wireloads.spice

xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread
* Wire loads between the leaves
cw_level xdut.level 0 {wire_level}
cw_vbp xdut.vbp 0 {wire_vbp}
cw_vbpc xdut.vbpc 0 {wire_vbpc}
cw_vbn xdut.vbn 0 {wire_vbn}
cw_vbnc xdut.vbnc 0 {wire_vbnc}
cw_pre_sig xdut.pre_sig 0 {wire_pre_sig}
cw_pre_ref xdut.pre_ref 0 {wire_pre_ref}
cw_inp xdut.inp 0 {wire_inp}
cw_inn xdut.inn 0 {wire_inn}
cw_aout xdut.aout 0 {wire_aout}
cw_sel_a0 xdut.sel_a0 0 {wire_sel_a0}
cw_sel_a1 xdut.sel_a1 0 {wire_sel_a1}
cw_sel_a2 xdut.sel_a2 0 {wire_sel_a2}
cw_sel_a3 xdut.sel_a3 0 {wire_sel_a3}
cw_sel_a4 xdut.sel_a4 0 {wire_sel_a4}
cw_sel_a5 xdut.sel_a5 0 {wire_sel_a5}
cw_sel_a6 xdut.sel_a6 0 {wire_sel_a6}
cw_sel_a7 xdut.sel_a7 0 {wire_sel_a7}
cw_ramp xdut.ramp 0 {wire_ramp}
cw_rst_a xdut.rst_a 0 {wire_rst_a}
cw_cmp_a xdut.cmp_a 0 {wire_cmp_a}
xdet det_a det_b 0 kr_detector vdet=0
ccmp cmp 0 5f $ wire-load estimate: cmp to the logic

* Supplies and reference
* iref comes from its own source, so vdda carries the channel alone and the reference is added below.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 1u

* Trims at mid-scale
votrim6 otrim6_s 0 {vdd}
rotrim6 otrim6_s otrim6 1k
rotrim0 otrim0 0 1k
rotrim1 otrim1 0 1k
rotrim2 otrim2 0 1k
rotrim3 otrim3 0 1k
rotrim4 otrim4 0 1k
rotrim5 otrim5 0 1k
vrtrim3 rtrim3_s 0 {vdd}
rrtrim3 rtrim3_s rtrim3 1k
rrtrim0 rtrim0 0 1k
rrtrim1 rtrim1 0 1k
rrtrim2 rtrim2 0 1k

* Clock, rising at 50.5 ns plus whole clocks; start is sampled by the edge at 350.5 ns.
* The clock reaches only kr_ctrl, so it is made in the event domain, as in the conversion decks. As an
* analog pulse through the pin resistance it drove no analog node, and its edges took most of the time
* points.
vclk_control clk_control 0 1
aclk clk_control d_clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1e+07 1e+07] duty_cycle=0.5 init_phase=0 rise_delay=5e-10 fall_delay=5e-10)

* Logic inputs
vrst_n rst_n_s 0 pwl(0 0 220n 0 221n {vdd})
vstart start_s 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
vlit lit_s 0 0
vgain0 gain0_s 0 {vdd}
vgain1 gain1_s 0 {vdd}
vgain2 gain2_s 0 {vdd}
rrst_n rst_n_s rst_n 1k
rstart start_s start 1k
rlit lit_s lit 1k
rgain0 gain0_s gain0 1k
rgain1 gain1_s gain1 1k
rgain2 gain2_s gain2 1k

* kr_ctrl in Icarus
* The test logic around it makes no further start.
ain [rst_n start lit gain0 gain1 gain2 cmp] [d_rst_n d_start d_lit d_gain0 d_gain1 d_gain2 d_cmp] pin_in
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
vtest_low test_low 0 0
atest_low [test_low] [d_test_low] pin_in
actrl [d_clk d_rst_n d_start d_lit d_gain0 d_gain1 d_gain2 d_cmp
+ d_test_low d_test_low d_test_low d_test_low d_test_low d_test_low
+ d_test_low d_test_low d_test_low d_test_low d_test_low d_test_low d_test_low d_test_low]
+ [d_ramp_rst d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7
+ d_code_dark0 d_code_dark1 d_code_dark2 d_code_dark3 d_code_dark4 d_code_dark5 d_code_dark6 d_code_dark7
+ d_code_lit0 d_code_lit1 d_code_lit2 d_code_lit3 d_code_lit4 d_code_lit5 d_code_lit6 d_code_lit7
+ d_done d_latched d_latched_late d_ended d_finished d_last_latched_late] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kr_ctrl_cosim.vvp"]

* Idle levels at the operating point
* d_cosim gives every output ZERO at the operating point, so each pin holds its idle level in a latch
* until the release at 20 ns: ramp_rst high and sel7 (43 dB) high.
vrelease release_s 0 pwl(0 0 20n 0 21n {vdd})
arelease [release_s] [d_release] pin_in
ahold_ramp_rst d_ramp_rst d_release null null d_ramp_rst_held null hold1
ahold_sel0 d_sel0 d_release null null d_sel0_held null hold0
ahold_sel1 d_sel1 d_release null null d_sel1_held null hold0
ahold_sel2 d_sel2 d_release null null d_sel2_held null hold0
ahold_sel3 d_sel3 d_release null null d_sel3_held null hold0
ahold_sel4 d_sel4 d_release null null d_sel4_held null hold0
ahold_sel5 d_sel5 d_release null null d_sel5_held null hold0
ahold_sel6 d_sel6 d_release null null d_sel6_held null hold0
ahold_sel7 d_sel7 d_release null null d_sel7_held null hold1
.model hold0 d_dlatch(ic=0)
.model hold1 d_dlatch(ic=1)
aout [d_ramp_rst_held d_sel0_held d_sel1_held d_sel2_held d_sel3_held d_sel4_held d_sel5_held d_sel6_held d_sel7_held]
+ [ramp_rst_o sel0_o sel1_o sel2_o sel3_o sel4_o sel5_o sel6_o sel7_o] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rramp_rst ramp_rst_o ramp_rst 1k
rsel0 sel0_o sel0 1k
rsel1 sel1_o sel1 1k
rsel2 sel2_o sel2 1k
rsel3 sel3_o sel3 1k
rsel4 sel4_o sel4 1k
rsel5 sel5_o sel5 1k
rsel6 sel6_o sel6 1k
rsel7 sel7_o sel7 1k

* Solver
* A 1 Tohm shunt on every node keeps early Newton steps from overflowing the res_xhigh_po body.
* Without a start guess the solver once landed on a false point with aout at 2.4 V, so the main
* nodes start near their operating point and the run is refused unless the point it used holds.
.option rshunt=1e12
.nodeset v(xdut.level)=0.3 v(xdut.aout)=0.35 v(xdut.inp)=0.21 v(xdut.inn)=0.21 v(xdut.pre_sig)=0.2 v(xdut.pre_ref)=0.2

* End marker
afinished [d_finished] [finished] marker_out
.model marker_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* One conversion, from the start edge to kr_ctrl's end marker
* The transient's bound lies far beyond any conversion; the deck fails if the marker never comes.
* Its largest time step is the conversion decks' second one (kilnread.conversion, RETRY_STEP): with
* their first, 40 ns, the deck met a time reversal in the Icarus shim at the end marker, which the
* sign-off reads as an error.
.control
set num_threads=1
save i(vdda) v(finished) v(vdda) v(xdut.aout) v(xdut.level)
stop when v(finished) > 0.5
tran 1n 110u 0 10n
let last = length(time) - 1
let end_s = time[last]
let supply = v(vdda)[last]
let false_start = v(xdut.aout)[0] lt 0 or v(xdut.aout)[0] gt supply or v(xdut.level)[0] lt 0 or v(xdut.level)[0] gt 1
if false_start
  echo "false operating point: aout $&v(xdut.aout)[0] V, level $&v(xdut.level)[0] V"
end
if end_s lt 109u and not false_start
  meas tran vdda_amps avg i(vdda) from=350.5n to=$&end_s
  let analog_uw = (1e-6 - vdda_amps) * supply * 1e6
  print end_s analog_uw
end
.endc
.end
