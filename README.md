# kilnread

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of an antenna-coupled plasmon detector bias a wide PMOS pair in weak inversion directly, and a grounded-gate reference pair on the same cascoded tail gives the pseudo-differential reference. A switched-gain res_xhigh_po difference amplifier (36 to 43 dB referred to the drains) feeds a continuous-time comparator against a trimmed current ramp, and the SystemVerilog control counts clocks to give an 8-bit dark and lit code per frame, trimmed to code 16 in the dark.

```
 det_a, det_b -> kr_preamp + kr_trimdac -> kr_gainnet + kr_ota -> aout -> kr_comp -> cmp -> kr_ctrl -> code_dark, code_lit, done
                                                                          ^
 iref -> kr_bias (mirror, 0.3 V level) ----------------------------> kr_ramp <- ramp_rst, rtrim
```

| Block | Netlist | Layout | Configuration |
|---|---|---|---|
| Bias mirror and level | circuits/kr_bias.spice | layout/kr_bias.py | signoff/kr_bias.toml |
| Core: preamplifier and main amplifier | circuits/kr_core.spice (kr_preamp.spice, kr_ota.spice) | layout/kr_core.py | signoff/kr_core.toml |
| Offset trim DAC | circuits/kr_trimdac.spice | layout/kr_trimdac.py | signoff/kr_trimdac.toml |
| Gain network | circuits/kr_gainnet.spice | layout/kr_gainnet.py | signoff/kr_gainnet.toml |
| Ramp | circuits/kr_ramp.spice | layout/kr_ramp.py | signoff/kr_ramp.toml |
| Comparator | circuits/kr_comp.spice | layout/kr_comp.py | signoff/kr_comp.toml |
| Channel without the ramp (instances only) and its kit buffers | circuits/kr_channel.spice | drawn inside the macro | signoff/kilnread.toml, signoff/kilnread_column.toml |
| Macro: a channel and a ramp on its bias (instances only) | circuits/kilnread.spice; circuits/kilnread_macro.spice (leaves and top, for LVS) | layout/kilnread.py (GDS and LEF) | signoff/kilnread_macro.toml; signoff/kilnread.toml (every bench) |
| Reference copies of a column | circuits/kr_irefs.spice | not drawn | signoff/kilnread_column.toml |
| Column of four channels on one ramp (instances only) | circuits/kilnread_column.spice | not drawn | signoff/kilnread_column.toml; records/kilnread_column_mismatch.toml (`make column`) |
| Conversion control | rtl/kr_ctrl.sv | flow/ (OpenROAD) | signoff/kilnread.toml (logic, flow) |
| Channel model and its block fits | kilnread/model.py, kilnread/fit.py | | signoff/kilnread.toml (model) |
| Trim procedure, channel and column code | kilnread/ | | every command bench |
| Bench commands, decks and record writers | benches/ | | every configuration |
| Logic testbench and channel stand-in | benches/logic/ | | |

The kilnread package holds what a tester runs: the trim procedure (trim.py), the model and its fit, and the code that simulates the channel and the column at transistor level (static points in static.py, conversions in conversion.py and column.py, the ramps in ramp.py and column_ramp.py). Every bench command that a configuration runs, and the writers of the records and the datasheet, live under benches/ beside the decks (`python3 -m benches.frame`).

The SPICE top holds the analog blocks and the kit buffers that carry ramp_rst and sel into them. kr_ctrl closes the loop in the benches through ngspice's d_cosim with Icarus, so the architecture's logic pins (clk, rst_n, start, lit, gain, code_dark, code_lit, done) are those of the co-simulated module. Its reset dwell is one parameter, 224 clocks, sized on aout's recovery after a full-scale ramp reset. Every conversion bench starts from the settled operating point, where the ramp is already in reset and aout has settled, so those benches run kr_ctrl from a second co-simulation image with a dwell of 16 clocks (build/rtl/kr_ctrl_cosim_short_dwell.vvp). `make rtl` also builds both images for a column of four channels (kr_ctrl_cosim_c4.vvp and kr_ctrl_cosim_short_dwell_c4.vvp), whose pin order the top of rtl/kr_ctrl_cosim.sv gives. The product's 224 clocks stay in kr_ctrl: the logic bench holds them, and `make backtoback`, which converts right after a full-scale reset, runs the product image.

Every analog leaf is drawn by its own short klayout.db script under layout/, from the device sizes in its netlist, on the device and placement functions of layout/devices.py. Matched devices share one array: the preamp halves in common centroid, the OTA's and the comparator's input pairs interdigitated, the ramp's base, trim and replica cells on one centroid, the trim DAC's bits in common centroid, the gain network's two strings interdigitated segment by segment with end dummies, and the bias units and diode strings in one array. Each leaf's configuration checks DRC (KLayout and Magic), LVS and its own row on the extraction, and signoff/kilnread.toml simulates every leaf's extraction in every bench, with the wires between leaves as loads in the decks, each valued from benches/wireloads.spice. `make wireloads` (layout/wireloads.py) writes that file from the macro's flat extraction: the capacitance of each net between leaves less each drawn leaf's own capacitance on its ports (the decks simulate the kit buffers from their schematics, so the buffers' own wiring stays in the load).

![Drawn leaves, left to right: kr_core, kr_ramp, kr_gainnet, kr_trimdac, kr_comp, kr_bias](doc/leaves_layout.png)

layout/kilnread.py draws the macro from the drawn leaves and the kit buffers. Two rows of leaves face one routing channel of straight metal 4 tracks, joined to the leaves' pins by metal 3 risers: kr_trimdac, kr_core and kr_gainnet below, and kr_ramp, kr_comp and kr_bias above. The channel keeps the preamplifier, network and amplifier nets in one band next to the lower row, the logic lines in a band of their own, and the bias lines and the ramp next to the upper row, with vss and vdda between the bands as shields. The detector inputs enter at the left edge and sel, ramp_rst and cmp at the right, next to kr_ctrl. The same script writes the LEF abstract, with every port a metal 4 pin at the boundary and the rest obstruction. signoff/kilnread_macro.toml checks DRC, LVS against the leaves and the kit buffers, the extraction and the LEF, runs the start-up row on the whole flat extraction at every corner, and prints the area against one 455 um pixel pitch squared as a stretch row. The macro misses that row: the leaves' own bounding boxes already cover 0.216 mm2 against 0.207 mm2. A crossed pair of sel wires at the gain network is planted as its fault, which LVS must refuse.

![The kilnread macro: kr_trimdac, kr_core and kr_gainnet below the channel, kr_ramp, kr_comp and kr_bias above it, the kit buffers at the upper right](doc/macro_layout.png)

The model (kilnread/model.py) maps detector voltage to code with the circuit's own terms: preamp and network gain at each setting, the trim DAC's bit weights, the ramp's slope, bow and pedestal against rtrim, and the comparator's offset and delay, which move with its input level. The model bench fits it at each corner from block decks of its own (no deck includes the analog top), trims it with the same procedure as the transistors, and compares a mid-scale lit conversion with one transistor conversion. The logic bench runs kr_ctrl in Icarus around a stand-in of the channel that fires the comparator where the model puts the crossing, and the flow bench runs the kit's stock OpenROAD flow on kr_ctrl at 10 MHz with slow and fast Liberty and a 5% derate. kr_ctrl takes a parameter CHANNELS for a column of channels on one ramp, each with its own synchroniser, code pair and latched flag. The logic bench and its reset test run the single channel and then a column of four, which repeats every single-channel case on all four channels and adds crossings on one clock, in all 24 orders, and with one comparator high or never firing; its figures add both runs. The flow bench keeps the single channel, and `make flow-column` runs the same flow on the column and writes records/flow_column.md. kr_ctrl expects rst_n to be released synchronously to clk, as the flow's constraints assume.

A column shares one ramp among four channels (circuits/kilnread_column.spice). Each channel (circuits/kr_channel.spice) keeps its preamplifier, trim DAC, network, amplifier and comparator and has a kr_bias of its own, because a comparator's edge kicks its bias lines when it fires and would otherwise move every channel that has not crossed yet. The ramp gets a kr_bias of its own too, and kr_irefs gives the five biases each a cascoded copy of the 1 uA reference. In the single channel the ramp keeps the channel's bias, so kilnread.spice is a kr_channel with a kr_ramp on its level and bias lines. kr_ramp is sized for the column: four comparators and 45.5 fF of column wire a channel (0.1 fF/um along one 455 um pitch) add about 94 fF a channel, and the 3.6 pF capacitor puts the column's trim in the middle of its range. kr_ctrl runs with CHANNELS = 4. The column trim searches the shared ramp's bits once, with every comparator on the ramp, and then every channel's offset bits side by side by the single channel's procedure, each static point and conversion of the column answering all four channels at once. signoff/kilnread_column.toml judges the column at the four corners with every drawn leaf extracted and kr_irefs and the levels above the leaves as schematics: every channel's dark code after the column trim, the shared ramp's full scale (and over 16 mismatch samples at tt and ss_hot, kr_irefs included), and the crosstalk through the ramp, a victim near code 64 and one near 240 with the two other channels dark against over range. It prints the rtrim code, the column size at which the ramp's trim range runs out, and the crosstalk of 63 aggressors from a step and a slope term fitted per aggressor. The trimmed dark level of every channel over 16 mismatch samples takes about an hour of CPU, so `make column` runs it outside CI and writes doc/column_mismatch.md. In the CI run named below the crosstalk of two aggressors stayed within 0.28 LSB at every corner, but the step and slope terms fitted per aggressor put 63 aggressors at 5.6 to 9.2 LSB, far over the 0.5 LSB goal, and the crosstalk of the others reaches 0.5 LSB at 4.4 to 6.6 channels, while the ramp's trim range would serve about 10 channels at ss_hot. The column of four sits at that edge, and a longer column needs its ramp buffered from the comparators, or a ramp for every few channels. Its planted fault feeds every channel's kr_bias from the one copy of iref meant for channel 0, a shared bias line where each channel needs its own; the column trim then fails, and every channel converted at the codes where its search ended writes code 0, which the dark-code rows refuse.

doc/datasheet.md holds the table of every row at every corner of the last whole sign-off run, with its plots, and `make datasheet` writes it from that run.

## Results

The figures below come from the whole sign-off run of CI on a clean clone of commit 6b36d53 (2026-12-25, `bash .ci/run` with an empty HOME, 8 cores, 23.9 minutes, 135 CPU-minutes of sign-off), unless the last column names another run. In signoff/kilnread.toml every bench simulates every leaf's extraction (capacitance only), with the wires between leaves as the loads that benches/wireloads.spice takes from the drawn macro's extraction. signoff/kilnread_column.toml simulates the same extracted leaves, with kr_irefs and the levels above the leaves as schematics, and signoff/kilnread_macro.toml the macro's whole flat extraction. That run ended SIGNOFF PASS for all ten configurations, and every planted fault was caught (three in kilnread.toml, one each in kilnread_column, kilnread_macro, kr_core, kr_ramp and kr_trimdac). signoff/pending is empty. doc/datasheet.md, written by `make datasheet` from that run, gives every row at every corner with its source, the macro's pin table, the column's printed figures and the main curves.

make signoff ran signoff/kilnread.toml with five jobs (1133 s, 3766 s of CPU) beside the column's configuration with three (1422 s, 3242 s of CPU), and the eight short configurations one after another with two jobs each. The column bench took 493 to 583 s of CPU a corner in a CI run before this one (clean clone of 0e7ceb3), most of it in the two crosstalk transients, which run to code 240; the shared ramp's 32 mismatch samples and the planted fault at four corners take the rest. Every batch ngspice process of the benches takes a memory slot before it starts, because a process of the column holds about 3 GB (Design failures, Column of channels). The 2-core figure was not measured; 135 CPU-minutes put it near 75 minutes.

| Figure | Limit | Value | Source and run |
|---|---|---|---|
| Dark code after trim, 43 dB | 14 to 18 | 16 at all four corners | frame, extracted leaves, CI run |
| Trimmed dark level against code 16, 16 mismatch samples at tt | -2 to 2 LSB | -0.39 to +0.54 LSB | trimlevel, extracted leaves, CI run |
| Untrimmed dark level spread, 48 mismatch samples at tt | sigma at most 15 LSB | 11.76 LSB | spread, extracted leaves, CI run |
| Untrimmed dark code (otrim 64, rtrim 8) | printed | 9 to 19 | frame, extracted leaves, CI run |
| Lit rise for 3.10 mV, 43 dB | 79 to 158 | 106 to 139 | frame, extracted leaves, CI run |
| Over-range conversion, 12 mV at 43 dB | 255 | 255 at all four corners | frame, extracted leaves, CI run |
| Level shift from count start to two clocks before the dark crossing | at most 0.25 LSB | -0.014 to -0.007 LSB | frame, extracted leaves, CI run |
| Gain steps | 0.6 to 1.4 dB | 0.9987 to 1.004 dB | gain, extracted leaves, CI run (kilnread.toml and kr_gainnet.toml) |
| Bandwidth at 43 dB | at least 20 kHz | 37.5 kHz (ss_hot) to 48.2 kHz | bandwidth, extracted leaves, CI run |
| Phase margin at 36 dB | at least 55 degrees (the design keeps 62) | 64.4 (ss_cold) to 68.0 degrees | loop, extracted leaves, CI run |
| Input noise at 10 kHz, 43 dB | at most 90 (60 at tt) nV/rtHz | 29.9 (ss_cold) to 32.9 (ss_hot) nV/rtHz | noise, extracted leaves, CI run |
| Ramp full scale after trim | 0.97 to 1.03 V | 0.985 to 1.014 V (kilnread.toml), 0.989 to 1.004 V (kr_ramp.toml) | ramp, extracted ramp, CI run |
| Ramp full scale after trim, 16 samples at tt and ss_hot | 0.97 to 1.03 V | 0.984 to 1.016 V | ramp, extracted leaves, CI run |
| Offset trim step at 43 dB (own row) | 0.95 to 1.5 LSB | 1.06 to 1.45 LSB | trimstep, extracted trim DAC, CI run of kr_trimdac.toml |
| Comparator delay at 39 mV/us, worst of eight input levels (own row) | at most 100 ns | 76.8 to 89.0 ns | comparator, extracted comparator, CI run of kr_comp.toml |
| Start-up settling | at most 100 us | 24.3 to 31.3 us (channel), 25.8 to 32.3 us (kr_bias.toml), 24.7 to 28.6 us (whole macro) | startup, extracted leaves, and the macro's flat extraction in kilnread_macro.toml, CI run |
| Analog power | at most 250 uW | 184.6 uW (tt), over the short dwell and the whole count | power, extracted leaves, CI run |
| Code reversals over 3 levels at 8 gains | 0 | 0 (tt) | sweep, extracted leaves, CI run |
| Drift of the dark code after a 27 C trim | printed | 0 (0 C), 1 (85 C) | drift, extracted leaves, CI run |
| Model against one transistor conversion near code 128, 43 dB | at most 3 codes (tt) | 1 code | model bench, model against the extracted leaves, CI run |
| Integral nonlinearity over all codes | at most 1 LSB (stretch) | 0.026 to 0.246 LSB | model bench, model, CI run |
| Logic bench mismatches, codes compared, unknown outputs after reset | 0, at least 256, 0 | 0, 609, 0 (single channel and a column of four) | logic, RTL in Icarus, CI run |
| Route violations, setup and hold slack at slow and fast Liberty, derate | 0, at least 0, at least 0, at least 5% | 0, 1.38 ns, 0.104 ns, 5% | flow, routed kr_ctrl, CI run |
| Loop gain and phase margin at ff, 85 C, 1.62 V, res and cap high | at least 65 dB and 55 degrees (own rows; the design keeps 62) | 77.8 dB, 67.2 degrees | loop, extracted leaves, CI run of signoff/ff_hot_loop.toml |
| Macro area against one 455 um pixel pitch squared | at most 0.207 mm2 (stretch) | 0.406 mm2, missed (the leaves alone cover 0.216 mm2) | lvs figure of the drawn macro, CI run of kilnread_macro.toml |
| Column: dark code of every channel after the column trim, 43 dB | 14 to 18 | 16 at all four corners | column, extracted leaves, kr_irefs schematic, CI run |
| Column: trimmed dark level of every channel against code 16, 16 mismatch samples at tt | -2 to 2 LSB | -0.50 to +0.67 LSB | make column on the tree of 8bbdf29, doc/column_mismatch.md |
| Column: crosstalk, victims near codes 64 and 240, two aggressors dark against over range | within 0.5 LSB | +0.013 to +0.278 LSB | column, CI run |
| Column: shared ramp full scale after trim, and over 16 samples at tt and ss_hot | 0.97 to 1.03 V | 0.987 to 1.010 V, 0.985 to 1.015 V over the samples | column and ramp, CI run |
| Column: shared ramp's rtrim code, and the column size at which its range runs out | printed | 4 (ff_cold) to 11 (ss_hot, ss_cold); 10.4 channels at ss_hot, 20.6 at ff_cold | column, estimate from the per-channel load of 94 fF, CI run |
| Column: crosstalk of 63 aggressors from the fitted step and slope terms, and the size at which the crosstalk reaches 0.5 LSB | goal at most 0.5 LSB (stretch) | 5.6 to 9.2 LSB, missed; 4.4 to 6.6 channels | column, estimate, CI run |
| Column: analog power a channel, the ramp and its bias shared out | printed | 175.6 uW (tt) | column, CI run |
| Back-to-back and restarted codes against a single conversion | within 1 code | 0 codes; aout within 0.25 LSB 191 clocks after a reset, 0.075 LSB at the second count start after the 224-clock dwell | make backtoback at ss_hot, every leaf extracted, run on the tree of a635cbd with the 4 pF ramp of that tree, doc/backtoback.md |
| Each block's shortest bench at the four crossings | the specification's rows | all met, ramp step 3.05 to 3.30% | make crossings, every leaf extracted, run on the tree of eef1349 with the 4 pF ramp of that tree, doc/crossings.md |

| Block | Area | Extracted devices (dummies included) | Configuration's wall time and CPU in the CI run (-j 2, one after another beside kilnread.toml) |
|---|---|---|---|
| kr_core | 84583 um2 | 391 | 56 s, 77 s of CPU |
| kr_ramp | 25202 um2 | 264 | 54 s, 74 s of CPU |
| kr_gainnet | 40376 um2 | 108 | 108 s, 153 s of CPU |
| kr_trimdac | 22842 um2 | 267 | 275 s, 421 s of CPU |
| kr_comp | 4976 um2 | 49 | 50 s, 74 s of CPU |
| kr_bias | 37234 um2 | 76 | 57 s, 79 s of CPU |
| kilnread, the whole macro | 406092 um2 (601.8 x 674.8 um) | 1213 | 107 s, 162 s of CPU |

In the CI run of eef1349, signoff/kilnread.toml took 1431 s with -j 8 (spec 1192 s, faults 238 s) and signoff/ff_hot_loop.toml 56 s; the other configurations ran beside it and ended within 499 s, so the whole CI took 24.1 minutes. The two CI runs before that one, of 85e0329 and 75bdb0a, took 20.7 and 23.3 minutes; the second failed on the power row, whose plain deck met a time reversal in the Icarus shim at its end marker (Design failures, Drawn macro), and the power row has been a command bench on the conversion code since. The CI run of b0c4dff had taken 40.7 minutes, and timing it by parts put most of that on work the benches repeated, not on the extraction (Design failures, CI time): each settled operating point now starts from the nearest one found before, each conversion starts from the trim's own point, conversions take 40 ns steps (10 ns again after a time reversal in the Icarus shim), the ramp 80 ns and start-up 200 ns, the noise deck takes its spectrum in one sweep and the gain deck checks the AC analysis's own operating point. In the run of eef1349 one trimmed dark conversion's transient took 24.2 to 27.9 s of CPU at tt, ss_hot and ss_cold and 78.9 s at ff_cold, where it met a time reversal and ran again at 10 ns; the sweep took 426 s of wall time.

The untrimmed spread was split by block once more on the schematic netlists of commit 25bd9d8 (the core as drawn now, the other leaves before they were drawn), 48 samples at tt, with one block's mismatch removed in turn by mult=1e6 in a scratch copy: 9.6 LSB with every block, 9.0 without the OTA's input pair, 8.6 without the preamp pair and 9.7 without the loads. That puts about 3.3 LSB on the OTA pair and 4.3 LSB on the preamp pair in quadrature, while the loads' share is smaller than the error of a 48-sample sigma (about 1 LSB) and was not resolved. The rest, about 7.9 LSB, stays with the loads and the blocks whose mismatch was not removed (bias, trim DAC, network and comparator).

## Use

The project needs ngspice, Icarus Verilog, OpenROAD-flow-scripts with Yosys and OpenROAD (FLOW_HOME), the SKY130 kit (PDK_ROOT) and the sign-off command `signoff`, which are installed on the machine. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Run a frame at typical (trim by the procedure, then untrimmed, dark, lit and over-range conversions side by side); each trim step and conversion prints a line as it ends, and the figures come at the end. The first run installs the Python packages of requirements.txt:

    make frame

At another sign-off corner:

    make frame CORNER=ss_hot

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

Write doc/datasheet.md and its plots from the last `make test` (or `make signoff`), whose commit and start time build/signoff-run.txt records:

    make datasheet

Convert right after another conversion and after a restart in mid-count at ss_hot, and rewrite doc/backtoback.md from the run (a few minutes on four cores):

    make backtoback

Run each block's shortest bench at the crossings of the supply, temperature and passive ranges, and rewrite doc/crossings.md (about 8 minutes on four cores):

    make crossings

Draw every leaf and then the macro into build/gds/, and the macro's LEF into build/lef/ (make build does it too; the scripts need KLayout's Python module):

    make layout

Extract the leaves and the macro, and write the wire loads between leaves into benches/wireloads.spice:

    make wireloads

Run the column's mismatch run (the column trim of 16 samples at tt) and rewrite doc/column_mismatch.md:

    make column

Run the stock flow on kr_ctrl for a column of four channels and rewrite records/flow_column.md:

    make flow-column

The trim procedure (kilnread/trim.py) binary-searches the ramp bits on the ramp alone, then the offset bits on the settled dark output against the code-16 level, and ends on the nearer of its last two codes. A first offset search uses the comparator's own offset, one dark conversion there measures the whole chain's offset, and a second search corrects it. Every conversion starts from the operating point of the static channel deck and fails when its start differs from it.
