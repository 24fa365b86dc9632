# kilnread datasheet

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of
an antenna-coupled detector drive a self-biased subthreshold PMOS preamplifier; a switched-gain difference
amplifier (36 to 43 dB referred to the drains, in 1 dB steps) feeds a continuous-time comparator against a
trimmed current ramp, and the conversion control counts 10 MHz clocks until the comparator fires. A frame is
one dark and one lit conversion, each an 8-bit code, and the channel is trimmed to code 16 in the dark.

This file and its plots are written by `make datasheet` (benches/datasheet.py) from the last sign-off run
in build/signoff. Sign-off run of commit 6b36d53, started 2026-12-25 00:25 UTC on 8 cores. It took 26 s for signoff/ff_hot_loop.toml (23 s of CPU), 107 s for signoff/kilnread_macro.toml (162 s of CPU), 57 s for signoff/kr_bias.toml (79 s of CPU), 50 s for signoff/kr_comp.toml (74 s of CPU), 56 s for signoff/kr_core.toml (77 s of CPU), 108 s for signoff/kr_gainnet.toml (153 s of CPU), 54 s for signoff/kr_ramp.toml (74 s of CPU), 275 s for signoff/kr_trimdac.toml (421 s of CPU), 1133 s for signoff/kilnread.toml (3766 s of CPU), 1422 s for signoff/kilnread_column.toml (3242 s of CPU). The whole sign-off took 135 CPU-minutes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | Analog and digital 1.8 V, ground |
| det_a, det_b | in | Detector drains, near 0 V, source resistance about 1 Mohm |
| iref | in | 1 uA reference current into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Reset, active low: asserted asynchronously, released synchronously to clk by the chip |
| start, lit | in | start begins a conversion; lit, sampled with start, picks the frame register |
| gain[2:0] | in | 0 is 36 dB, 7 is 43 dB, referred to the drains |
| otrim[6:0] | in | Offset trim; 64 puts the nominal dark level at code 16 |
| rtrim[3:0] | in | Ramp trim; 8 is nominal |
| code_dark[7:0], code_lit[7:0] | out | The frame's codes |
| done | out | One clock high after a lit conversion |

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vdda, vddd) | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Reference current | 1 uA |
| Clock | 10 MHz |
| Conversion | 259 clocks plus the 224-clock reset dwell |

The sign-off corners are tt (27 C, 1.8 V), ss_hot (85 C, 1.62 V), ss_cold (0 C, 1.62 V) and ff_cold
(0 C, 1.98 V). Every analog leaf is drawn, and every bench of signoff/kilnread.toml simulates each leaf's
extraction (capacitance only) with the wires between leaves as the loads listed below. Each leaf also has its own
configuration, which checks its DRC, LVS and its own row on the extraction, and the drawn macro's configuration
runs the start-up row on the macro's whole flat extraction. A model row's figure comes from the
model fitted to block simulations at that corner, and model agreement compares it with one conversion of the
transistors (extracted leaves).

## Results

### signoff/kilnread.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, sigma of 48 | Source |
|---|---|---|---|---|---|---|---|---|
| Code of a 12 mV detector output at 43 dB, far over full scale, so the OTA, ramp and comparator reach the top of the range | at least 255 | code | 255 | 255 | 255 | 255 |  | extracted leaves |
| Thermal noise that .noise gives 1 Mohm of res_xhigh_po at 10 kHz (4kTR gives 129), printed | printed (stretch) | nV/rtHz | 1.746 |  |  |  |  | schematic |
| Untrimmed dark level at otrim 64 and 43 dB against the level, settled operating point, sigma over the mismatch run | at most 15 | LSB |  |  |  |  | 11.76 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Main amplifier loop phase margin at 36 dB, with the margin that the design keeps above the specification's 55 degrees | at least 62 | deg | 67.28 | 67.11 | 64.42 | 68.04 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Largest move of the level from count start to two clocks before the trimmed dark crossing, 43 dB | -0.25 to 0.25 | LSB | -0.0101 | -0.007 | -0.0078 | -0.0138 |  | extracted leaves |
| Ramp full scale over 256 counts after ramp trim, over the mismatch run | 0.97 to 1.03 | V | 0.984 to 1.016 (16 samples) | 0.9866 to 1.016 (16 samples) |  |  |  | extracted kr_bias, kr_comp, kr_ramp, other blocks schematic |
| Dark code after trim at 43 dB, extracted core | 14 to 18 | code | 16 | 16 | 16 | 16 |  | extracted leaves |
| Trimmed dark level against the code-16 level, 43 dB, over the mismatch run | -2 to 2 | LSB | -0.3949 to 0.5379 (16 samples) |  |  |  |  | extracted leaves |
| Dark code at mid-scale trim codes, printed | printed (stretch) | code | 14 | 19 | 17 | 9 |  | extracted leaves |
| Dark-code change at 0 C after a 27 C trim, printed | printed (stretch) | code | 0 |  |  |  |  | extracted leaves |
| Dark-code change at 85 C after a 27 C trim, printed | printed (stretch) | code | 1 |  |  |  |  | extracted leaves |
| Smallest of the seven 1 dB gain steps, referred to the detector drains | at least 0.6 | dB | 1 | 0.9987 | 1.002 | 1.001 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Largest of the seven 1 dB gain steps, referred to the detector drains | at most 1.4 | dB | 1.001 | 1 | 1.004 | 1.002 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.303e+04 | 3.745e+04 | 4.218e+04 | 4.818e+04 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Main amplifier loop phase margin at 36 dB | at least 55 | deg | 67.28 | 67.11 | 64.42 | 68.04 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB, detector resistance excluded, .noise estimate | at most 90 | nV/rtHz | 31.85 | 32.86 | 29.89 | 31.91 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB at typical, stretch | at most 60 (stretch) | nV/rtHz | 31.85 |  |  |  |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Ramp full scale over 256 counts after ramp trim | 0.97 to 1.03 | V | 0.9912 | 1.014 | 0.9849 | 0.9959 |  | extracted kr_bias, kr_comp, kr_ramp, other blocks schematic |
| Analog supply power over a conversion, reference current included | at most 250 | uW | 184.6 |  |  |  |  | extracted leaves |
| Code pairs that fail to rise with detector output, three levels at each of eight gains | at most 0 | count | 0 |  |  |  |  | extracted leaves |
| Lit minus dark code for a 3.10 mV detector output at 43 dB (112 codes within 3 dB) | 79 to 158 | code | 122 | 133 | 139 | 106 |  | extracted leaves |
| Time from the supply reaching 90% until every bias node is within 1% of its operating point | at most 100 | us | 27.33 | 31.27 | 28.07 | 24.26 |  | extracted leaves |
| Model code against the transistor code for a mid-scale lit conversion | at most 3 | code | 1 |  |  |  |  | model (code_error against the extracted leaves) |
| Integral nonlinearity over all codes on the fitted model, stretch | at most 1 (stretch) | LSB | 0.0878 | 0.0263 | 0.2463 | 0.1138 |  | model |
| Self-checking bench mismatches against the model | at most 0 | count | 0 |  |  |  |  | RTL in Icarus |
| Codes compared by the self-checking bench | at least 256 | count | 609 |  |  |  |  | RTL in Icarus |
| Outputs still unknown after reset in Icarus | at most 0 | count | 0 |  |  |  |  | RTL in Icarus |
| Routing and DRC violations of the routed control logic | at most 0 | count | 0 |  |  |  |  | routed kr_ctrl |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 1.38 |  |  |  |  | routed kr_ctrl |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.104 |  |  |  |  | routed kr_ctrl |
| On-chip variation derate applied by the flow, early and late | at least 5 | % | 5 |  |  |  |  | routed kr_ctrl |

### signoff/kilnread_column.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Lowest dark code of the four channels after the column trim, 43 dB | 14 to 18 | code | 16 | 16 | 16 | 16 | extracted leaves, kr_irefs schematic |
| Highest dark code of the four channels after the column trim, 43 dB | 14 to 18 | code | 16 | 16 | 16 | 16 | extracted leaves, kr_irefs schematic |
| Move of a victim's crossing near code 64 with the two other channels dark against over range | -0.5 to 0.5 | LSB | 0.1335 | 0.2098 | 0.1522 | 0.0643 | extracted leaves, kr_irefs schematic |
| Move of a victim's crossing near code 240 with the two other channels dark against over range | -0.5 to 0.5 | LSB | 0.2655 | 0.0131 | 0.0596 | 0.2775 | extracted leaves, kr_irefs schematic |
| Shared ramp full scale after trim, every comparator and the column wire on it | 0.97 to 1.03 | V | 0.9874 | 1.007 | 1.01 | 0.9923 | extracted leaves, kr_irefs schematic |
| Shared ramp full scale after trim over the mismatch run, kr_irefs, the ramp's bias and its comparators included | 0.97 to 1.03 | V | 0.9848 to 1.015 (16 samples) | 0.9889 to 1.013 (16 samples) |  |  | extracted kr_bias, kr_comp, kr_ramp, other blocks schematic |
| Shared ramp's trimmed rtrim code, printed | printed (stretch) | code | 7 | 11 | 11 | 4 | extracted leaves, kr_irefs schematic |
| Channels at which the shared ramp's trim range runs out at its top (estimate from the per-channel load), printed | printed (stretch) | channels | 15.66 | 10.44 | 10.63 | 20.57 | extracted leaves, kr_irefs schematic |
| Channels below which the shared ramp's trim range runs out at its bottom (estimate; under 1 means none), printed | printed (stretch) | channels | -7.37 | -12.48 | -12.07 | -2.52 | extracted leaves, kr_irefs schematic |
| Channels at which the crosstalk of the others reaches 0.5 LSB, from the fitted step and slope terms (estimate), printed | printed (stretch) | channels | 4.63 | 4.78 | 6.63 | 4.42 | extracted leaves, kr_irefs schematic |
| Crosstalk of 63 aggressors from the fitted step and slope terms (estimate), against the goal of 0.5 LSB | -0.5 to 0.5 (stretch) | LSB | 8.687 | 8.34 | 5.597 | 9.204 | extracted leaves, kr_irefs schematic |
| Analog power a channel, the ramp and its bias shared out, over a dark conversion | printed (stretch) | uW | 175.6 |  |  |  | extracted leaves, kr_irefs schematic |

### signoff/kilnread_macro.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | layout | Source |
|---|---|---|---|---|---|---|---|---|
| Macro area against one 455 um pixel pitch | at most 207025 (stretch) | um2 |  |  |  |  | 4.061e+05 | drawn layout |
| Time from the supply reaching 90% until every bias node is within 1% of its operating point, whole extracted macro | at most 100 | us | 24.66 | 28.61 | 25.35 | 26.92 |  | extracted macro, flat |

### signoff/kr_core.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.119e+04 | 3.578e+04 | 4.013e+04 | 4.629e+04 | extracted kr_core, other blocks schematic |

### signoff/kr_ramp.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Ramp full scale over 256 counts after ramp trim, extracted ramp | 0.97 to 1.03 | V | 0.9986 | 0.9888 | 0.9917 | 1.004 | extracted kr_ramp, other blocks schematic |

### signoff/kr_gainnet.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Smallest of the seven 1 dB gain steps, referred to the detector drains, extracted network | at least 0.6 | dB | 1 | 0.9987 | 1.002 | 1.001 | extracted kr_gainnet, other blocks schematic |
| Largest of the seven 1 dB gain steps, referred to the detector drains, extracted network | at most 1.4 | dB | 1.001 | 1 | 1.004 | 1.002 | extracted kr_gainnet, other blocks schematic |

### signoff/kr_trimdac.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, mean of 16 | tt, sigma of 16 | Source |
|---|---|---|---|---|---|---|---|---|---|
| Mean offset trim step at 43 dB over otrim 0 to 127, or the part of it that leaves the amplifier off its rails, settled dark level at aout (1 LSB = 3.906 mV), extracted DAC | 0.95 to 1.5 | LSB | 1.245 | 1.453 | 1.348 | 1.063 |  |  | extracted kr_trimdac, other blocks schematic |
| Dark level step from otrim 63 to 64 in mean steps, 43 dB, without mismatch, extracted DAC | 0.9 to 1.1 | step | 0.9919 | 0.9934 | 0.9918 | 0.9912 |  |  | extracted kr_trimdac, other blocks schematic |
| The same carry, mean over the mismatch run, printed | printed (stretch) | step |  |  |  |  | 1.229 |  | extracted kr_trimdac, other blocks schematic |
| The same carry, sigma over the mismatch run, printed | printed (stretch) | step |  |  |  |  |  | 0.6284 | extracted kr_trimdac, other blocks schematic |

### signoff/kr_comp.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Worst delay from the static trip point to out at half the supply, 39 mV/us ramp through 10 kohm, inn from 0.25 to 1.38 V, kit buffer load, extracted comparator | at most 100 | ns | 81.23 | 88.99 | 82.34 | 76.79 | extracted kr_comp, other blocks schematic |

### signoff/kr_bias.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Time from the supply reaching 90% until every bias node is within 1% of its operating point, extracted bias | at most 100 | us | 28.69 | 32.29 | 29.94 | 25.83 | extracted kr_bias, other blocks schematic |

### signoff/ff_hot_loop.toml, PASS

| Row | Limit | Unit | ff_hot_low | Source |
|---|---|---|---|---|
| Main amplifier DC loop gain at 36 dB, ff, 85 C, 1.62 V with res and cap high (51.7 dB when the LVT input pair left saturation) | at least 65 | dB | 77.8 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Main amplifier loop phase margin at 36 dB at the same crossing | at least 55 | deg | 67.2 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| The same loop phase margin with the design's own margin, at the same crossing | at least 62 | deg | 67.2 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |

The comparator's delay is kr_comp's row: from the moment its inputs pass the static trip point to its output
at half the supply, at most 100 ns. The frame bench prints the same delay (cmp_delay_ns) and, apart from it,
the effective offset on the ramp (cmp_effective_offset_mv), the input difference at the output's edge, which
the comparator's own kick moves by a few millivolts through the 10 kohm source. The trim's first offset
search uses the effective offset. Its lag behind the static trip on the 39 mV/us ramp (cmp_lag_ns) is the
model's comparator term, and is no delay.

## Wire loads between leaves

Every deck that holds the top, or leaves joined as in the top, loads each net between the leaves with the capacitance below, taken from benches/wireloads.spice. layout/wireloads.py writes that file, either from the macro's extraction less each drawn leaf's own capacitance on its ports or from the estimates made before the macro was drawn. The decks simulate the kit buffers from their schematics, so the buffers' own wiring stays in the load. The file in use was generated by layout/wireloads.py on 2026-12-24 from build/extracted/kilnread.spice, the leaves' extractions in build/extracted and the instances in circuits/kilnread.spice, made by signoff extract of commit 60f258f.

| Net | Load (fF) | Source |
|---|---|---|
| level | 56.5 | extracted: 1248.9 fF on the net in the macro less 1192.4 fF on the ports of xbias, xnet, xramp |
| vbp | 30.5 | extracted: 357.2 fF on the net in the macro less 326.7 fF on the ports of xbias, xcore, xcomp |
| vbpc | 28.6 | extracted: 268.4 fF on the net in the macro less 239.8 fF on the ports of xbias, xcore, xcomp |
| vbn | 54.5 | extracted: 199.5 fF on the net in the macro less 145.0 fF on the ports of xbias, xdac, xcomp, xramp |
| vbnc | 57.3 | extracted: 159.6 fF on the net in the macro less 102.4 fF on the ports of xbias, xdac, xcomp, xramp |
| pre_sig | 46.7 | extracted: 513.0 fF on the net in the macro less 466.3 fF on the ports of xcore, xdac, xnet |
| pre_ref | 61.7 | extracted: 505.6 fF on the net in the macro less 443.9 fF on the ports of xcore, xdac, xnet |
| inp | 36.5 | extracted: 162.8 fF on the net in the macro less 126.3 fF on the ports of xcore, xnet |
| inn | 45.8 | extracted: 153.2 fF on the net in the macro less 107.4 fF on the ports of xcore, xnet |
| aout | 55.1 | extracted: 163.3 fF on the net in the macro less 108.2 fF on the ports of xcore, xnet, xcomp |
| sel_a0 | 12.3 | extracted: 71.5 fF on the net in the macro less 59.2 fF on the ports of xnet |
| sel_a1 | 14.0 | extracted: 75.6 fF on the net in the macro less 61.5 fF on the ports of xnet |
| sel_a2 | 14.9 | extracted: 77.2 fF on the net in the macro less 62.3 fF on the ports of xnet |
| sel_a3 | 15.7 | extracted: 78.8 fF on the net in the macro less 63.1 fF on the ports of xnet |
| sel_a4 | 16.5 | extracted: 80.4 fF on the net in the macro less 63.9 fF on the ports of xnet |
| sel_a5 | 17.4 | extracted: 82.1 fF on the net in the macro less 64.8 fF on the ports of xnet |
| sel_a6 | 18.2 | extracted: 83.8 fF on the net in the macro less 65.6 fF on the ports of xnet |
| sel_a7 | 18.4 | extracted: 72.3 fF on the net in the macro less 53.9 fF on the ports of xnet |
| ramp | 20.1 | extracted: 247.7 fF on the net in the macro less 227.6 fF on the ports of xcomp, xramp |
| cmp_a | 61.0 | extracted: 81.1 fF on the net in the macro less 20.2 fF on the ports of xcomp |
| rst_a | 69.6 | extracted: 98.1 fF on the net in the macro less 28.5 fF on the ports of xramp |

## Column of channels

circuits/kilnread_column.spice puts four channels (circuits/kr_channel.spice, each with its own kr_bias) on one shared ramp. The ramp has a kr_bias of its own, and kr_irefs gives each of the five biases a cascoded copy of the 1 uA reference. kr_ctrl runs with CHANNELS = 4: one dwell and one count, and a synchroniser, a code pair and a latch flag for each comparator. The column trim searches the ramp bits once with every comparator on the ramp, then every channel's offset bits side by side from the same static points and conversions. The column is not drawn; its benches simulate every drawn leaf from its extraction, kr_irefs and the levels above the leaves from their schematics, and 45.5 fF of column wire a channel on the ramp.

| Pin | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | Analog and digital 1.8 V, ground |
| iref | in | 1 uA reference current into the pin, copied by kr_irefs |
| ramp_rst | in | Ramp reset from kr_ctrl, shared |
| sel[7:0], rtrim[3:0] | in | Gain select and ramp trim, shared |
| det_aK, det_bK | in | Detector drains of channel K (0 to 3) |
| otrimK_[6:0] | in | Offset trim of channel K |
| cmpK | out | Comparator of channel K, to its synchroniser in kr_ctrl |

Printed figures of the column bench at each corner, from the same run (estimates for a longer column are fitted to the four-channel figures):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Shared ramp's rtrim code | 7 | 11 | 11 | 4 |
| Full scale at rtrim 0 (V) | 0.752 | 0.676 | 0.678 | 0.842 |
| Full scale at rtrim 15 (V) | 1.252 | 1.122 | 1.127 | 1.400 |
| Ramp load a channel adds (fF) | 94.3 | 94.2 | 94.1 | 94.2 |
| Channels at which the trim runs out at its top | 15.7 | 10.4 | 10.6 | 20.6 |
| Channels below which it runs out at its bottom | -7.4 | -12.5 | -12.1 | -2.5 |
| Crosstalk, victim near code 64 (LSB) | +0.134 | +0.210 | +0.152 | +0.064 |
| Crosstalk, victim near code 240 (LSB) | +0.266 | +0.013 | +0.060 | +0.278 |
| Step term of one aggressor (LSB) | +0.0422 | +0.1414 | +0.0930 | -0.0071 |
| Slope term of one aggressor (LSB a code) | +0.000375 | -0.000561 | -0.000260 | +0.000601 |
| Crosstalk of 63 aggressors, estimate (LSB) | +8.69 | +8.34 | +5.60 | +9.20 |
| Analog power a channel, ramp shared out (uW) | 175.6 | 158.8 | 157.2 | 193.9 |

The trimmed dark level of every channel over the mismatch run is recorded in doc/column_mismatch.md (`make column`, outside CI).

## Transfer

![Code against detector voltage](datasheet_transfer.png)

Code against the detector voltage at the eight gains, from the model fitted at tt and trimmed by the
trim procedure (model bench of the run above).

![Gain steps](datasheet_gain.png)

Gain from the drains at each setting and corner (gain bench, extracted leaves).

![Ramp against rtrim](datasheet_ramp.png)

Ramp full scale over 256 counts against rtrim at each corner, from the model's ramp fitted to kr_ramp
transients (model bench).

![Input noise](datasheet_noise.png)

Input-referred noise at 43 dB against frequency, detector resistance excluded (noise bench, extracted leaves,
.noise with each res_xhigh_po segment's thermal noise added).

## Layout

![kilnread macro](macro_layout.png)

layout/kilnread.py places the drawn leaves in two rows that face one routing channel: kr_trimdac, kr_core and
kr_gainnet below, and kr_ramp, kr_comp and kr_bias above, mirrored so that their pins face down. Every leaf
brings its ports to pins along the edge that faces the channel, and the pin fields of the two rows never share
an x. The channel holds straight metal 4 tracks, each joined to its pins by metal 3 risers, in three bands:
the preamplifier, network and amplifier nets next to the lower row, the logic lines in the middle, and the bias
lines and the ramp next to the upper row, with vss and vdda between the bands as shields. The ten kit buffers
sit in a row of their own at the upper right, next to the ports of the logic. The detector inputs, iref, otrim,
vdda and vss enter at the left edge, and sel, ramp_rst, cmp, rtrim and vddd at the right edge, where kr_ctrl is
placed.

The macro is 601.8 x 674.8 um (0.406 mm2), the size in build/lef/kilnread.lef, of which the leaves' own bounding boxes cover 0.215 mm2. The leaves alone are larger than one 455 um pixel pitch squared (0.207 mm2), and kr_core alone is taller than the pitch, so no floorplan of these leaves meets the area stretch row. Every pin is a 2 um length of its metal 4 track at the boundary, and the LEF covers everything else on li1 to metal 4 as obstruction.

| Pin | Direction | Side | Centre from the corner (um) | Width (um) | Metal |
|---|---|---|---|---|---|
| cmp | output | right | 483.81 | 0.40 | met4 |
| det_a | input | left | 475.71 | 0.40 | met4 |
| det_b | input | left | 476.61 | 0.40 | met4 |
| iref | input | left | 513.21 | 0.40 | met4 |
| otrim0 | input | left | 484.71 | 0.40 | met4 |
| otrim1 | input | left | 485.61 | 0.40 | met4 |
| otrim2 | input | left | 486.51 | 0.40 | met4 |
| otrim3 | input | left | 487.41 | 0.40 | met4 |
| otrim4 | input | left | 488.31 | 0.40 | met4 |
| otrim5 | input | left | 489.21 | 0.40 | met4 |
| otrim6 | input | left | 490.11 | 0.40 | met4 |
| ramp_rst | input | right | 492.81 | 0.40 | met4 |
| rtrim0 | input | right | 493.71 | 0.40 | met4 |
| rtrim1 | input | right | 494.61 | 0.40 | met4 |
| rtrim2 | input | right | 495.51 | 0.40 | met4 |
| rtrim3 | input | right | 496.41 | 0.40 | met4 |
| sel0 | input | right | 497.31 | 0.40 | met4 |
| sel1 | input | right | 498.21 | 0.40 | met4 |
| sel2 | input | right | 499.11 | 0.40 | met4 |
| sel3 | input | right | 500.01 | 0.40 | met4 |
| sel4 | input | right | 500.91 | 0.40 | met4 |
| sel5 | input | right | 501.81 | 0.40 | met4 |
| sel6 | input | right | 502.71 | 0.40 | met4 |
| sel7 | input | right | 503.61 | 0.40 | met4 |
| vdda | inout | left | 506.11 | 3.00 | met4 |
| vddd | inout | right | 482.26 | 1.50 | met4 |
| vss | inout | left | 479.11 | 3.00 | met4 |

kr_ctrl is routed by the flow bench into a 90 x 90 um die (flow/config.mk), to be placed beside the macro's right edge by the chip. Its pins toward the macro, from the DEF of that run, are placed by the flow and not yet lined up with the macro's:

| Net | Macro pin (side, um) | kr_ctrl pin (side, um, metal) |
|---|---|---|
| cmp | right, 483.81 | left, 39.78, met3 |
| ramp_rst | right, 492.81 | bottom, 35.19, met2 |
| sel0 | right, 497.31 | top, 24.15, met2 |
| sel1 | right, 498.21 | top, 20.47, met2 |
| sel2 | right, 499.11 | top, 21.39, met2 |
| sel3 | right, 500.01 | top, 28.75, met2 |
| sel4 | right, 500.91 | top, 22.31, met2 |
| sel5 | right, 501.81 | top, 26.91, met2 |
| sel6 | right, 502.71 | top, 25.07, met2 |
| sel7 | right, 503.61 | top, 27.83, met2 |

![Drawn leaves](leaves_layout.png)

From left to right: kr_core (preamplifier and main amplifier), kr_ramp, kr_gainnet, kr_trimdac, kr_comp and
kr_bias, each drawn by its script under layout/ from its netlist.

## Views for integration

| View | Where | Made by |
|---|---|---|
| SPICE leaves | circuits/kr_*.spice | written by hand |
| SPICE top | circuits/kilnread.spice (instances only), circuits/kilnread_macro.spice (leaves and top, for LVS) | written by hand |
| GDS | build/gds/kilnread.gds | `make layout` |
| LEF abstract | build/lef/kilnread.lef | `make layout` |
| Extracted netlist, flat, capacitance only | build/extracted/kilnread.spice | `signoff extract signoff/kilnread_macro.toml kilnread` |
| Wire loads between leaves for the decks | benches/wireloads.spice | `make wireloads` |
| Python model | kilnread/model.py, fitted by kilnread/fit.py | the model bench of signoff/kilnread.toml |
| SystemVerilog stand-in of the channel | benches/logic/kr_channel_stub.sv | written by hand, used by the logic bench |
| Conversion control, routed | build/signoff/kilnread/spec/flow/tt/results/sky130hd/kr_ctrl/base/6_final.gds and .def | the flow bench of signoff/kilnread.toml (`signoff sim signoff/kilnread.toml flow`) |
