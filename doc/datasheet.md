# kilnread datasheet

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of
an antenna-coupled detector drive a self-biased subthreshold PMOS preamplifier; a switched-gain difference
amplifier (36 to 43 dB referred to the drains, in 1 dB steps) feeds a continuous-time comparator against a
trimmed current ramp, and the conversion control counts 10 MHz clocks until the comparator fires. A frame is
one dark and one lit conversion, each an 8-bit code, and the channel is trimmed to code 16 in the dark.

This file and its plots are written by `make datasheet` (kilnread/datasheet.py) from the last sign-off run
in build/signoff. Sign-off run of commit 04becc1, started 2026-12-23 08:31 UTC on 8 cores. It took 12 s for signoff/ff_hot_loop.toml, 970 s for signoff/kilnread.toml, 24 s for signoff/kr_core.toml.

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
(0 C, 1.98 V). Every bench of signoff/kilnread.toml simulates the extracted core (kr_core, capacitance only)
with the other blocks as schematics. A model row's figure comes from the model fitted to block simulations at
that corner, and model agreement compares it with one conversion of the transistors (extracted core).

## Results

### signoff/kilnread.toml, PASS

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, sigma of 48 | Source |
|---|---|---|---|---|---|---|---|---|
| Code of a 12 mV detector output at 43 dB, far over full scale, so the OTA, ramp and comparator reach the top of the range | at least 255 | code | 255 | 255 | 255 | 255 |  | extracted core, other blocks schematic |
| Thermal noise that .noise gives 1 Mohm of res_xhigh_po at 10 kHz (4kTR gives 129), printed | printed (stretch) | nV/rtHz | 1.746 |  |  |  |  | schematic |
| Untrimmed dark level at otrim 64 and 43 dB against the level, settled operating point, sigma over the mismatch run | at most 15 | LSB |  |  |  |  | 9.474 | extracted core, other blocks schematic |
| Largest move of the level from count start to two clocks before the trimmed dark crossing, 43 dB | -0.25 to 0.25 | LSB | -0.0093 | -0.0067 | -0.0063 | -0.0132 |  | extracted core, other blocks schematic |
| Ramp full scale over 256 counts after ramp trim, over the mismatch run | 0.97 to 1.03 | V | 0.9842 to 1.025 (16 samples) | 0.9888 to 1.014 (16 samples) |  |  |  | schematic |
| Dark code after trim at 43 dB, extracted core | 14 to 18 | code | 16 | 16 | 16 | 16 |  | extracted core, other blocks schematic |
| Trimmed dark level against the code-16 level, 43 dB, over the mismatch run | -2 to 2 | LSB | -0.8142 to 0.6646 (16 samples) |  |  |  |  | extracted core, other blocks schematic |
| Dark code at mid-scale trim codes, printed | printed (stretch) | code | 13 | 19 | 18 | 9 |  | extracted core, other blocks schematic |
| Dark-code change at 0 C after a 27 C trim, printed | printed (stretch) | code | 0 |  |  |  |  | extracted core, other blocks schematic |
| Dark-code change at 85 C after a 27 C trim, printed | printed (stretch) | code | 0 |  |  |  |  | extracted core, other blocks schematic |
| Smallest of the seven 1 dB gain steps, referred to the detector drains | at least 0.6 | dB | 1 | 0.9986 | 1.002 | 1.001 |  | extracted core, other blocks schematic |
| Largest of the seven 1 dB gain steps, referred to the detector drains | at most 1.4 | dB | 1.001 | 1 | 1.004 | 1.002 |  | extracted core, other blocks schematic |
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.695e+04 | 4.13e+04 | 4.599e+04 | 5.207e+04 |  | extracted core, other blocks schematic |
| Main amplifier loop phase margin at 36 dB | at least 55 | deg | 67.87 | 67.32 | 64.84 | 68.92 |  | extracted core, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB, detector resistance excluded, .noise estimate | at most 90 | nV/rtHz | 31.79 | 32.81 | 29.83 | 31.86 |  | extracted core, other blocks schematic |
| Input-referred noise at 10 kHz and 43 dB at typical, stretch | at most 60 (stretch) | nV/rtHz | 31.79 |  |  |  |  | extracted core, other blocks schematic |
| Ramp full scale over 256 counts after ramp trim | 0.97 to 1.03 | V | 1.013 | 0.9932 | 0.9937 | 0.9919 |  | schematic |
| Analog supply power over a conversion, reference current included | at most 250 | uW | 162.2 |  |  |  |  | extracted core, other blocks schematic |
| Code pairs that fail to rise with detector output, three levels at each of eight gains | at most 0 | count | 0 |  |  |  |  | extracted core, other blocks schematic |
| Lit minus dark code for a 3.10 mV detector output at 43 dB (112 codes within 3 dB) | 79 to 158 | code | 119 | 137 | 138 | 106 |  | extracted core, other blocks schematic |
| Time from the supply reaching 90% until every bias node is within 1% of its operating point | at most 100 | us | 23.53 | 26.52 | 24.25 | 21.42 |  | extracted core, other blocks schematic |
| Model code against the transistor code for a mid-scale lit conversion | at most 3 | code | 1 |  |  |  |  | model (code_error against the extracted core) |
| Integral nonlinearity over all codes on the fitted model, stretch | at most 1 (stretch) | LSB | 0.0506 | 0.0337 | 0.0391 | 0.0607 |  | model |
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
| Closed-loop -3 dB bandwidth at 43 dB from the detector source, extracted core | at least 20000 | Hz | 4.695e+04 | 4.13e+04 | 4.599e+04 | 5.207e+04 | extracted core, other blocks schematic |

### signoff/ff_hot_loop.toml, PASS

| Row | Limit | Unit | ff_hot_low | Source |
|---|---|---|---|---|
| Main amplifier DC loop gain at 36 dB, ff, 85 C, 1.62 V with res and cap high (51.7 dB when the LVT input pair left saturation) | at least 65 | dB | 78.95 | extracted core, other blocks schematic |
| Main amplifier loop phase margin at 36 dB at the same crossing | at least 55 | deg | 67 | extracted core, other blocks schematic |

## Transfer

![Code against detector voltage](datasheet_transfer.png)

Code against the detector voltage at the eight gains, from the model fitted at tt and trimmed by the
trim procedure (model bench of the run above).

![Gain steps](datasheet_gain.png)

Gain from the drains at each setting and corner (gain bench, extracted core).

![Ramp against rtrim](datasheet_ramp.png)

Ramp full scale over 256 counts against rtrim at each corner, from the model's ramp fitted to kr_ramp
transients (model bench).

![Input noise](datasheet_noise.png)

Input-referred noise at 43 dB against frequency, detector resistance excluded (noise bench, extracted core,
.noise with each res_xhigh_po segment's thermal noise added).

## Layout

![kr_core layout](kr_core_layout.png)

The core (preamplifier and main amplifier) is drawn by layout/kr_core.py; signoff/kr_core.toml checks its DRC,
LVS and bandwidth on the extraction.
