Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corners. Each finding below has its failing case, how bad it is, what we changed, and the run
that covers it. The runs named here are the sign-off benches of ``signoff/kilnread.toml``; a run that
does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R0
     - The detector signal is common to both drains. A signal pair on a tail of its own keeps its
       merged current constant, so the preamp output does not move (gain about 0.002).
     - blocks every signal row
     - Signal half and grounded-gate reference half share one cascoded tail (kr_preamp), so they
       form one differential pair with separate loads.
     - gain bench prints preamp_gain at every corner; frame lit_rise_codes
   * - R1
     - With ramp_rst high the ramp current flows through the reset switch into the level and moves
       onto the capacitor at count start, so the level drops by I times R (up to 6 LSB).
     - blocks dark_code and model_agreement
     - kr_ramp steers its current into a dump branch held near the level during reset. Budget
       0.25 LSB of level shift.
     - frame prints level_shift_lsb between the end of reset and 2 us into the count (0.35 LSB
       at tt, over budget, listed in signoff/pending)
   * - R2
     - The level is 0.36 V at ss_hot, so code 255 needs 1.38 V at 1.62 V. An OTA that swings to
       1.30 V clips near code 242 and the ramp source runs out of headroom.
     - degrades margin
     - OTA output, comparator input and ramp work from 0.25 to 1.38 V at 1.62 V. The ramp source
       runs in deep weak inversion with a replica cascode bias.
     - ramp bench prints bow (last 16 counts against the middle 16) at every corner; frame
       converts 12 mV at 43 dB, held to code 255 at every corner by the overrange row of
       ``signoff/kilnread.toml``
   * - R3
     - 0.5 LSB offset steps reach only 31.5 LSB. A balanced circuit at otrim 64 reads code 0. A
       binary search stops up to one step from target. 7 ramp steps of 2 % reach 14 % only.
     - blocks trimmed_level
     - Offset step 0.95 to 1.5 LSB, a fixed cell into the reference load for code 16 at otrim 64,
       the search ends on the nearer of its last two codes; ramp step 2.0 to 2.3 %.
     - tests/test_trim.py (steps of 1.0 and 2.4 LSB, both directions, out of range, garbled
       output); frame prints the dark level at otrim 0, 64 and 127; ramp bench at rtrim 0, 8, 15;
       trimlevel over 16 samples
   * - R4
     - aout below the ramp start keeps cmp high through reset, and 0 less the latency of 2 wraps
       to code 254, which breaks the monotonic code.
     - breaks monotonic
     - The count is delayed two clocks to line up with the synchroniser; a first high sample at
       count 0 or 1 gives 0, no firing gives 255.
     - tests/rtl/tb_kr_ctrl_r4.sv through tests/test_ctrl_icarus.py
   * - R5
     - The comparator needs about 1.3 LSB of overdrive on a 39 mV/us ramp, so the dark code can
       reach 19 at slow corners.
     - can block dark_code
     - A first offset search takes the comparator's delay and offset from its own ramp at the same
       corner. A dark conversion at the code found then gives the whole chain's offset from the
       place of its crossing in the count, and a second search uses that.
     - frame prints cmp_offset_mv, cmp_delay_ns and cmp_static_offset_mv at every corner, and
       dark_error_lsb from the crossing's place; dark_code at ss_cold; trimlevel judges its
       own dark conversion at the codes found
   * - R6
     - A full-scale reset dumps 4 pC into the level. A start one clock after done counts with the
       level still high, so back-to-back codes read low.
     - degrades margin
     - kr_ctrl counts only after ramp_rst has been high for 64 clocks from its last rising edge,
       and the level's 24 pF with 30 kohm recovers in 0.7 us.
     - Icarus dwell cases; ``make backtoback`` converts a dark and a lit input twice back to
       back and once after a restart in mid-count at ss_hot, recorded in doc/backtoback.md
   * - R7
     - The kit's res_xhigh_po body is a behavioural resistor that may make no thermal noise, so the
       network arms would vanish from the noise figure.
     - degrades margin
     - benches/resnoise.spice compares one res_xhigh_po with 4kTR; where it is silent the noise
       bench adds each segment's thermal noise through its transfer function and says so.
     - resnoise deck, printed at tt by the xhigh_noise row (1.75 nV/rtHz for 1 Mohm, where 4kTR
       gives 128.8); the noise bench prints input_nv_model without the added segments and
       input_nv with them
   * - R8
     - One transistor conversion costs up to 60 s, so a serial sweep of 24 takes 20 to 25 minutes.
     - degrades the CI time
     - The sweep trims once, stops each transient a few clocks after the latch and runs at most
       four single-thread ngspice processes.
     - CI log: conversion_cpu_s from frame and sweep_wall_s from sweep
   * - R9
     - Budget figures recompute differently (preamp gain 6.8 at ss_cold, input pole 94 kHz, flicker
       near 10 nV/rtHz).
     - cosmetic
     - The architecture carries the recomputed figures.
     - gain bench at ss_cold; bandwidth at ss_hot; noise at every corner
