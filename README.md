# kilnread

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of an antenna-coupled plasmon detector bias a wide PMOS pair in weak inversion directly, and a grounded-gate reference pair on the same cascoded tail gives the pseudo-differential reference. A switched-gain res_xhigh_po difference amplifier (36 to 43 dB referred to the drains) feeds a continuous-time comparator against a trimmed current ramp, and the SystemVerilog control counts clocks to give an 8-bit dark and lit code per frame, trimmed to code 16 in the dark.

```
 det_a, det_b -> kr_preamp + kr_trimdac -> kr_gainnet + kr_ota -> aout -> kr_comp -> cmp -> kr_ctrl -> code_dark, code_lit, done
                                                                          ^
 iref -> kr_bias (mirror, 0.3 V level) ----------------------------> kr_ramp <- ramp_rst, rtrim
```

| Block | File |
|---|---|
| Bias mirror and level | circuits/kr_bias.spice |
| Preamplifier | circuits/kr_preamp.spice |
| Offset trim DAC | circuits/kr_trimdac.spice |
| Main amplifier | circuits/kr_ota.spice |
| Gain network | circuits/kr_gainnet.spice |
| Drawn core (preamp and OTA) | circuits/kr_core.spice |
| Ramp | circuits/kr_ramp.spice |
| Comparator | circuits/kr_comp.spice |
| Analog top | circuits/kilnread.spice |
| Conversion control | rtl/kr_ctrl.sv |

The SPICE top holds the analog blocks and the kit buffers that carry ramp_rst and sel into them. kr_ctrl closes the loop in the benches through ngspice's d_cosim with Icarus, so the architecture's logic pins (clk, rst_n, start, lit, gain, code_dark, code_lit, done) are those of the co-simulated module.

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim signoff/kilnread.toml BENCH --corner CORNER` runs made on 2026-12-22, and the Run column names the bench and corner. The whole sign-off run of CI gives every row at every corner in build/signoff/kilnread/spec/table.md.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Dark code after trim, 43 dB | 14 to 18 | 16 (tt), 16 (ss_hot) | frame, schematic |
| Untrimmed dark code (otrim 64, rtrim 8) | printed | 15 (tt), 21 (ss_hot) | frame, schematic |
| Lit rise for 3.10 mV, 43 dB | 79 to 158 | 116 (tt), 118 (ss_hot) | frame, schematic |
| Over-range conversion, 12 mV at 43 dB | 255 | 255 (tt), 255 (ss_hot) | frame, schematic |
| Place of the dark crossing after trim, against the middle of code 16 | printed | +0.28 LSB (tt) | frame, schematic |
| Level shift over 2 us from count start | 0.25 LSB budget | 0.34 LSB (tt), 0.35 LSB (ss_hot) | frame, schematic |
| Comparator delay on a 39 mV/us ramp at the level | printed | 52.2 ns (tt), 54.3 ns (ss_hot) | frame, schematic |
| Gain steps | 0.6 to 1.4 dB | 0.9998 to 1.0007 dB (tt), 1.0017 to 1.0037 dB (ss_cold) | gain, schematic |
| Ramp full scale after trim | 0.97 to 1.03 V | 1.0021 V, 2.25% a trim step (tt) | ramp, schematic |
| Start-up settling | at most 100 us | 10.9 us (tt), 17.1 us (ss_cold) | startup, schematic |
| Analog power | at most 250 uW | 161.8 uW (tt) | power, schematic |
| Back-to-back and restarted codes against a single conversion | within 1 code | 1 (ss_hot) | make backtoback, schematic, doc/backtoback.md |

The whole sign-off run (`make test` from a clean clone, 2026-12-23, schematic) took 22.7 minutes on 8 cores and ended SIGNOFF OPEN. It met every transistor row at each of its corners: dark code 16 at every corner, trimmed dark level -0.65 to +0.59 LSB over 16 mismatch samples at tt, lit rise 109 to 141 codes, gain steps 0.998 to 1.004 dB, bandwidth at least 62.1 kHz, phase margin at least 70.8 degrees, noise at most 40.3 nV/rtHz, ramp full scale 0.992 to 1.006 V, start-up at most 17.1 us, power 161.8 uW and no code reversal in the sweep. The planted fault (two gain taps exchanged) turned gain_step_low from met to missed. Rows that are not met, or not built yet, are listed in signoff/pending with their reasons.

## Use

The project needs ngspice, Icarus Verilog and the sign-off command `signoff`, which is installed on the machine. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Run a frame at typical (trim by the procedure, then untrimmed, dark and lit conversions):

    make frame

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

Convert right after another conversion and after a restart in mid-count at ss_hot, and rewrite doc/backtoback.md from the run (a few minutes on four cores):

    make backtoback

The trim procedure (kilnread/trim.py) binary-searches the ramp bits on the ramp alone, then the offset bits on the settled dark output against the code-16 level, and ends on the nearer of its last two codes.
