# kilnread datasheet

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of
an antenna-coupled detector drive a self-biased subthreshold PMOS preamplifier; a switched-gain difference
amplifier (36 to 43 dB referred to the drains, in 1 dB steps) feeds a continuous-time comparator against a
trimmed current ramp, and the conversion control counts 10 MHz clocks until the comparator fires. A frame is
one dark and one lit conversion, each an 8-bit code, and the channel is trimmed to code 16 in the dark.

This file and its plots are written by `make datasheet` (kilnread/datasheet.py) from the last sign-off run
in build/signoff. Sign-off run of commit b35c4ee, started 2026-12-24 00:26 UTC on 8 cores. It took 55 s for signoff/ff_hot_loop.toml, 171 s for signoff/kr_core.toml, 194 s for signoff/kr_bias.toml, 209 s for signoff/kr_comp.toml, 302 s for signoff/kr_ramp.toml, 392 s for signoff/kr_gainnet.toml, 415 s for signoff/kr_trimdac.toml, 1314 s for signoff/kilnread.toml.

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
| Conversion | 259 clocks plus the 192-clock reset dwell |

The sign-off corners are tt (27 C, 1.8 V), ss_hot (85 C, 1.62 V), ss_cold (0 C, 1.62 V) and ff_cold
(0 C, 1.98 V). Every analog leaf is drawn, and every bench of signoff/kilnread.toml simulates each leaf's
extraction (capacitance only) with the wires between leaves as estimated loads. Each leaf also has its own
configuration, which checks its DRC, LVS and its own row on the extraction. A model row's figure comes from the
model fitted to block simulations at that corner, and model agreement compares it with one conversion of the
transistors (extracted leaves).

## Results

### signoff/kilnread.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, sigma of 48 | Source |
|---|---|---|---|---|---|---|---|---|
| Code of a 12 mV detector output at 43 dB, far over full scale, so the OTA, ramp and comparator reach the top of the range | at least 255 | code | 255 | 255 | 255 | 255 |  | extracted leaves |
| Thermal noise that .noise gives 1 Mohm of res_xhigh_po at 10 kHz (4kTR gives 129), printed | printed (stretch) | nV/rtHz | 1.746 |  |  |  |  | schematic |
| Untrimmed dark level at otrim 64 and 43 dB against the level, settled operating point, sigma over the mismatch run | at most 15 | LSB |  |  |  |  | 10.67 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Largest move of the level from count start to two clocks before the trimmed dark crossing, 43 dB | -0.25 to 0.25 | LSB | -0.0096 | -0.007 | -0.0069 | -0.0134 |  | extracted leaves |
| Ramp full scale over 256 counts after ramp trim, over the mismatch run | 0.97 to 1.03 | V | 0.9843 to 1.016 (16 samples) | 0.9886 to 1.011 (16 samples) |  |  |  | extracted kr_bias, kr_comp, kr_ramp, other blocks schematic |
| Dark code after trim at 43 dB, extracted core | 14 to 18 | code | 16 | 15 | 17 | 16 |  | extracted leaves |
| Trimmed dark level against the code-16 level, 43 dB, over the mismatch run | -2 to 2 | LSB | -0.7211 to 0.5406 (16 samples) |  |  |  |  | extracted leaves |
| Dark code at mid-scale trim codes, printed | printed (stretch) | code | 14 | 21 | 19 | 10 |  | extracted leaves |
| Dark-code change at 0 C after a 27 C trim, printed | printed (stretch) | code | 0 |  |  |  |  | extracted leaves |
| Dark-code change at 85 C after a 27 C trim, printed | printed (stretch) | code | 1 |  |  |  |  | extracted leaves |
| Smallest of the seven 1 dB gain steps, referred to the detector drains | at least 0.6 | dB | 1 | 0.9986 | 1.002 | 1.001 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Largest of the seven 1 dB gain steps, referred to the detector drains | at most 1.4 | dB | 1.001 | 1 | 1.004 | 1.002 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.944e+04 | 4.366e+04 | 4.885e+04 | 5.453e+04 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Main amplifier loop phase margin at 36 dB | at least 55 | deg | 62.88 | 62.34 | 59.45 | 64.07 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB, detector resistance excluded, .noise estimate | at most 90 | nV/rtHz | 31.78 | 32.79 | 29.82 | 31.85 |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB at typical, stretch | at most 60 (stretch) | nV/rtHz | 31.78 |  |  |  |  | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Ramp full scale over 256 counts after ramp trim | 0.97 to 1.03 | V | 1.011 | 0.991 | 0.9938 | 0.9928 |  | extracted kr_bias, kr_comp, kr_ramp, other blocks schematic |
| Analog supply power over a conversion, reference current included | at most 250 | uW | 177.1 |  |  |  |  | extracted leaves |
| Code pairs that fail to rise with detector output, three levels at each of eight gains | at most 0 | count | 0 |  |  |  |  | extracted leaves |
| Lit minus dark code for a 3.10 mV detector output at 43 dB (112 codes within 3 dB) | 79 to 158 | code | 120 | 137 | 137 | 107 |  | extracted leaves |
| Time from the supply reaching 90% until every bias node is within 1% of its operating point | at most 100 | us | 22.96 | 25.74 | 23.39 | 21.29 |  | extracted leaves |
| Model code against the transistor code for a mid-scale lit conversion | at most 3 | code | 1 |  |  |  |  | model (code_error against the extracted leaves) |
| Integral nonlinearity over all codes on the fitted model, stretch | at most 1 (stretch) | LSB | 0.0628 | 0.0056 | 0.1717 | 0.0794 |  | model |
| Self-checking bench mismatches against the model | at most 0 | count | 0 |  |  |  |  | RTL in Icarus |
| Codes compared by the self-checking bench | at least 256 | count | 265 |  |  |  |  | RTL in Icarus |
| Outputs still unknown after reset in Icarus | at most 0 | count | 0 |  |  |  |  | RTL in Icarus |
| Routing and DRC violations of the routed control logic | at most 0 | count | 0 |  |  |  |  | routed kr_ctrl |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 1.38 |  |  |  |  | routed kr_ctrl |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.1 |  |  |  |  | routed kr_ctrl |
| On-chip variation derate applied by the flow, early and late | at least 5 | % | 5 |  |  |  |  | routed kr_ctrl |

### signoff/kr_core.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.713e+04 | 4.15e+04 | 4.623e+04 | 5.221e+04 | extracted kr_core, other blocks schematic |

### signoff/kr_ramp.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Ramp full scale over 256 counts after ramp trim, extracted ramp | 0.97 to 1.03 | V | 0.9844 | 0.9963 | 0.9992 | 0.9992 | extracted kr_ramp, other blocks schematic |

### signoff/kr_gainnet.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Smallest of the seven 1 dB gain steps, referred to the detector drains, extracted network | at least 0.6 | dB | 1 | 0.9986 | 1.002 | 1.001 | extracted kr_gainnet, other blocks schematic |
| Largest of the seven 1 dB gain steps, referred to the detector drains, extracted network | at most 1.4 | dB | 1.001 | 1 | 1.004 | 1.002 | extracted kr_gainnet, other blocks schematic |

### signoff/kr_trimdac.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Mean offset trim step over otrim 0 to 127 at 43 dB, settled dark level at aout (1 LSB = 3.906 mV), extracted DAC | 0.95 to 1.5 | LSB | 1.241 | 1.447 | 1.343 | 1.061 | extracted kr_trimdac, other blocks schematic |

### signoff/kr_comp.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Worst delay from the static trip point to out at half the supply, 39 mV/us ramp through 10 kohm, inn from 0.25 to 1.38 V, kit buffer load, extracted comparator | at most 100 | ns | 80.66 | 88.38 | 82.03 | 76.26 | extracted kr_comp, other blocks schematic |

### signoff/kr_bias.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Time from the supply reaching 90% until every bias node is within 1% of its operating point, extracted bias | at most 100 | us | 25.28 | 28 | 26.31 | 23.22 | extracted kr_bias, other blocks schematic |

### signoff/ff_hot_loop.toml, PASS

| Row | Limit | Unit | ff_hot_low | Source |
|---|---|---|---|---|
| Main amplifier DC loop gain at 36 dB, ff, 85 C, 1.62 V with res and cap high (51.7 dB when the LVT input pair left saturation) | at least 65 | dB | 78.95 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |
| Main amplifier loop phase margin at 36 dB at the same crossing | at least 55 | deg | 62.03 | extracted kr_bias, kr_comp, kr_core, kr_gainnet, kr_trimdac, other blocks schematic |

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

![Drawn leaves](leaves_layout.png)

From left to right: kr_core (preamplifier and main amplifier), kr_ramp, kr_gainnet, kr_trimdac, kr_comp and
kr_bias, each drawn by its script under layout/ from its netlist. The wires between them are not drawn yet.
