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
     - frame prints level_shift_lsb from count start to two clocks before the dark crossing, held
       to 0.25 LSB by the level_shift row (see R14)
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
       the search ends on the nearer of its last two codes; ramp step 3.0 to 3.5 % (see R13).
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
     - kr_ctrl counts only after ramp_rst has been high for its dwell. The level's 24 pF with
       30 kohm recovers in 0.7 us, but aout follows more slowly (see Q2), so the dwell is 192
       clocks.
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

Review of the first circuit
---------------------------

The first landed circuit was run whole at every corner, with 16 mismatch samples for the trim, and
its netlists, decks and logs were read. The untrimmed spread was split by removing one block's
mismatch at a time in scratch copies (mult=1e6 on its devices).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R10
     - The untrimmed dark level spread 28.7 LSB sigma at tt over 16 seeds (budget 15): 23.5 from the
       OTA's W=40 L=1 LVT input pair times a noise gain of about 41, 12 from the preamp pair and about
       8 from the loads. About one die in a hundred could not be trimmed.
     - blocks trimmed_level
     - OTA input pair of pfet_01v8, 200 um2 a side in four fingers, with a larger LVT mirror;
       preamp pair of 880 um2 a device in ten fingers; every resistor at a kit width (2.85 um for
       the loads). 6 pF of Miller capacitance keeps the phase margin above 64 degrees.
     - spread row: 11.8 LSB sigma over 48 samples at tt on the extracted core (OTA pair 5.5,
       preamp pair 7.5, loads 3.1 LSB on the schematic); trimlevel over 16 samples
   * - R11
     - kr_ramp copied its replica diode with m=276 and its cascode with m=44, with mult left at 1,
       so all copies shared one W=1 device's draw and the ramp current swung about 7 % sigma.
     - false failures in every mismatch run
     - mult=N beside m=N on every kit device copied with m; trim, DAC and quad units stay separate
       instances.
     - ramp_fs_mismatch row: trimmed full scale over 16 samples at tt and ss_hot
   * - R12
     - The trim's offset conversion at otrim 64 reads code 0 on a die whose level lies below the
       ramp start, and the search stopped: 8 of 16 trimlevel samples gave no value.
     - blocks trimmed_level
     - A first search against the comparator bench's offset, one conversion near code 16, then a
       second search around the first code.
     - tests/test_trim.py: synthetic channels whose otrim-64 conversion reads 0 or 255 both trim;
       trimlevel prints a value for every sample
   * - R13
     - Ramp trim steps of 2.25 % left ss_hot and ss_cold at rtrim 13 of 15 and ff_cold at 3,
       about 4 % of range for mismatch.
     - can block ramp_fs under mismatch
     - Two unit cells an LSB on 46 base cells: 3.19 % a step, -25.6 / +22.3 % of range at every
       corner; the search ends on the nearer code.
     - ramp bench at every corner; ramp_fs_mismatch row
   * - R14
     - The level-shift window ended 2 us into the count, after the dark crossing, so the
       comparator's edge fell inside it (0.33 to 0.35 LSB against 0.25).
     - unknown until measured
     - The window runs from the simulated fall of ramp_rst to two clocks before cmp rises, and
       takes the level's largest move. Measured that way the shift is 0.16 LSB at tt, so the
       earlier figure came from the comparator's edge.
     - level_shift row at every corner
   * - R15
     - Start-up took 101.3 us at ss_cold against 100 us; the trim DAC's last divider diode ran at
       14 nA into about 3 pF of gates.
     - blocks startup
     - The divider divides by 9 and then by 40, so its last diode runs at 111 nA.
     - startup at every corner
   * - R16
     - The gain deck found a false operating point of the res_xhigh_po strings at ss_cold, which
       also blocked the planted fault.
     - blocks the gain rows and the fault
     - Every operating point of the amplifier benches is checked against the rails (aout, level,
       the strings' top nodes) and solved again with the spice3 gmin ladder when false; a point
       that stays false withholds the figures, so the row fails.
     - gain at every corner; the swapped-tap fault turns gain_step_low from met to missed
   * - R17
     - The comparator's tails were single widened devices built from W=4 and W=2 units, outside
       the unit's width bin by 10 to 25 %.
     - cosmetic at typical
     - Both tails and the second-stage load are m=N mult=N of their unit.
     - frame prints cmp_delay_ns at every corner
   * - R18
     - The dwell lived in kr_ctrl's 6-bit register and in fixed Python timing, so a longer dwell
       would have cast to 63 and the decks would have stopped early.
     - defeats the dwell fix
     - One parameter, DWELL_CLOCKS, with its counter sized by $clog2. The test logic around kr_ctrl
       makes back-to-back and restart starts and marks each end; the decks take each count start
       from the fall of ramp_rst and stop on the markers.
     - tests/test_ctrl_icarus.py asserts ramp_rst high for exactly the dwell before count 0 in
       every case; ``make backtoback``
   * - R19
     - The preamp pair alone gave 12.3 LSB of the spread, and a sigma from 16 samples carries about
       18 % of error, so a row at 15 LSB would fail on about half the seed sets.
     - blocks the spread row
     - Pair at 880 um2 a device (704 um2 still gave 12.0 LSB in total), the spread designed for
       about 11.5 LSB and judged over 48 samples of settled operating points.
     - spread row; bandwidth at ss_hot on the extracted core (41.4 kHz)
   * - R20
     - trimlevel printed the distance to the search's own target, bounded by construction.
     - the row could not fail
     - The trimmed die is judged by its own dark conversion at the codes found, by the crossing's
       place against the middle of code 16; the search residual is printed apart.
     - tests/test_trim.py: a channel whose target is 3 LSB off fails the figure; trimlevel over 16
       samples
   * - R21
     - kr_core.spice held only two instances, so once kr_preamp and kr_ota left the listed cells
       its schematic would have lost them.
     - blocks the drawn core's configuration
     - kr_core.spice includes its children; the benches list kr_core; the core's port wire loads
       sit in the decks, valued from benches/wireloads.spice.
     - signoff run on both configurations
   * - R22
     - A 192-clock dwell lengthens a dark conversion by 128 clocks, and crossings kept as corners
       of kilnread.toml would rerun every row.
     - can break the CI time
     - The crossings run from ``make crossings`` on a configuration of their own, and a kept case
       gets its own small configuration; CI prints each configuration's wall time. The first whole
       run with the extracted core took 41 minutes, so the conversion decks make the clock, which
       reaches only kr_ctrl, in the event domain (3.6 times faster) and a bench converts each pair
       of dark codes once.
     - CI log
   * - R23
     - At ss, 0 C, 1.62 V with low passives, a conversion started from a false operating point
       (level 2.53 V) and read 255, while the same deck run again read 15.
     - a wrong code, not reproducible
     - Each conversion first solves the static channel deck from the benches' start guesses,
       checks the rails, the strings and (below full scale) the amplifier's inputs, retries with
       the gmin ladder and finer source steps, and where that fails too lets the channel settle
       in a transient and solves again from there. The transient takes that point as nodesets and
       fails when the level, aout or the ramp start more than 2 mV away from it.
     - every conversion; doc/crossings.md (frame at ss_cold_low)
   * - R24
     - At ff, 85 C, 1.62 V with res and cap high, the main amplifier's DC loop gain fell to 51.7 dB:
       the LVT input pair's VSD was 0.084 V against 0.112 V of VDSAT, with the tail at 0.57 V.
     - degrades margin
     - The pfet_01v8 input pair of R10 puts the tail at 1.05 V, leaving 0.57 V of VSD; the loop
       gain there is 79.2 dB.
     - signoff/ff_hot_loop.toml: the loop bench at that crossing in CI, loop_dc_db at least 65 dB
       and pm_deg at least 55; doc/crossings.md

Second review of the plan
-------------------------

Two further cases were found by arithmetic on the plan. Both held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Q1
     - With rtrim 8 nominal and a 2 % step the ramp reaches only 14 % up. A die whose current is
       4 % low at MIM plus 13 % misses 0.97 V with the trim at its end, and the ramp bench had no
       mismatch samples.
     - can block ramp_fs
     - Step 3.19 %, the search ends on the nearer code, and the ramp trim runs over mismatch
       samples (R13).
     - ramp_fs_mismatch row over 16 samples at tt and ss_hot
   * - Q2
     - The 64-clock dwell covered the level's recovery, but the level reaches aout through the
       amplifier, whose closed-loop pole at 43 dB is tens of kHz, so aout was still high at
       code 16 of a back-to-back conversion.
     - degrades margin
     - Dwell of 224 clocks. At ss_hot aout returns within 0.25 LSB of its settled value 191
       clocks after a full-scale reset with every leaf extracted and the 7 pF Miller capacitor
       that R40 brought (171 with 6 pF, when the dwell was 192; 167 with the core alone extracted,
       124 on the first circuit, before the amplifier's resizing).
     - ``make backtoback`` at ss_hot (doc/backtoback.md): aout's residue at the second count start
       and the codes against single conversions

Review of the finished specification
------------------------------------

The landed design was cloned clean and signed off whole, its netlists, decks and layout script were
read, and the trimmed dark conversion was run again with the bias lines probed. The findings below
cover what the drawn macro and the column of channels must answer. Rows that name
``signoff/kilnread_column.toml`` belong to a configuration that is not built yet; until then they
stand as open items.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R25
     - When the comparator fires, its edge moves vbnc by +6.2 mV and vbp by -1.6 mV, and aout
       drifts 4.4 LSB within 0.6 us (tt, trimmed dark conversion). One channel meets this after
       its own crossing; a column with shared bias lines would move every channel that has not
       crossed yet.
     - blocks a column with shared bias
     - Each channel of the column (``circuits/kr_channel.spice``) has its own kr_bias, fed with a
       copy of iref from kr_irefs, and the ramp has its own.
     - crosstalk_64 and crosstalk_240 of ``signoff/kilnread_column.toml`` at every corner, and its
       planted fault (every channel's kr_bias on one copy of iref), which the dark-code rows catch
   * - R26
     - The README's split of the untrimmed spread by block predated the nine-unit bias diode.
     - cosmetic
     - Measured again on the final leaves (48 samples at tt, each block's mismatch removed in
       turn with mult=1e6 in a scratch copy); the README names that run.
     - README results table
   * - R27
     - The rail rules of a false operating point were written four times (op_check.ngs, the
       spread deck, the static channel deck and the model fit) with small differences.
     - degrades trust in every operating point
     - One rule set in ``kilnread/oppoint.py``: aout within the supply, the level within 0 to
       1 V, every string joint of the network within the supply, and below full scale the
       amplifier's inputs within 5 mV. ``benches/op_check.ngs`` is generated from it, and the
       static deck and the fit take their lines from it.
     - ``tests/test_oppoint.py`` feeds seven false points and one true point to each checker
   * - R28
     - kr_ota declared vbn and vbnc and used neither; kr_core passed them on as pins.
     - cosmetic
     - Both ports dropped from kr_ota and kr_core.
     - LVS of kr_core in ``signoff/kr_core.toml``
   * - R29
     - The kilnread package holds the tester's code beside every bench command, and channel.py
       and conversion.py import each other.
     - cosmetic, slows every change
     - Bench commands and record writers live under ``benches/`` beside the decks; the package
       keeps the trim, the model and its fit, and the channel, column and conversion code they
       use. The static points moved to ``kilnread/static.py``, which both channel.py and
       conversion.py import, so the two no longer import each other.
     - the tree; every configuration's commands run ``python3 -m benches.*``
   * - R30
     - A top that included its children after ``$SIGNOFF_NETLIST`` would put the schematic leaves
       back silently, and every command bench would claim extracted leaves.
     - blocks every extracted row silently
     - ``circuits/kilnread.spice`` holds instances only; the wire loads between leaves live in
       the decks, each valued from ``benches/wireloads.spice``.
     - ``tests/test_decks.py`` expands every generated deck and fails on a subcircuit defined
       twice
   * - R31
     - The macro's flat extraction holds no kr_ramp or kr_comp, so the trim's block benches cannot
       run on it.
     - blocks the macro's row
     - The macro's row is the start-up deck on the whole extraction, and the extracted
       capacitance of each net between leaves, less the leaves' own on their ports, replaces its
       wire-load estimate in the decks (``benches/wireloads.spice``, written by ``make wireloads``).
     - startup row of ``signoff/kilnread_macro.toml`` at every corner
   * - R32
     - A drawn ramp with its 363 replica and 363 cascode units would roughly double the channel's
       device count and its conversion time, and the configurations ran one after another.
     - breaks the CI time
     - kr_ramp's replica is fed from a divided reference current, so it needs 52 cells and 13
       cascodes; one conversion was timed with the extracted leaves before the arrays were
       frozen; the short configurations run side by side beside ``signoff/kilnread.toml``; the
       benches start each operating point from a neighbouring one, solve it once and take the
       largest time steps that left their figures in place (Design failures, CI time).
     - CI log with each configuration's wall time, ``signoff/kilnread_macro.toml`` among them;
       conversion_cpu_s of the frame bench
   * - R33
     - Four comparators and the column wire take the ramp's whole 4-sigma spare at ss_hot, and
       kr_irefs raises the ramp current's mismatch from about 2.0 to 2.9% sigma.
     - degrades margin at 4 channels
     - kr_ramp's capacitor is 3.6 pF, so the shared ramp of four channels trims near the middle of
       its range at every corner (rtrim 4 at ff_cold to 11 at ss_hot and ss_cold); kr_irefs, the
       ramp's bias and its comparators are in the shared ramp's mismatch row, and the column bench
       prints the column size at which the range runs out.
     - ramp_fs and ramp_fs_mismatch (16 samples at tt and ss_hot) of
       ``signoff/kilnread_column.toml``; column_size_max and column_size_min printed at every
       corner
   * - R34
     - An aggressor's comparator bootstraps part of its gate capacitance onto the ramp once its
       NMOS input turns on, which a step read near one edge cannot see.
     - degrades margin, hides the column's limit
     - Victims near codes 64 and 240 in the same transient, against two aggressors dark (firing
       near code 16) and over range (never firing), with a step and a slope term fitted per
       aggressor and extrapolated to 63 aggressors.
     - crosstalk_64 and crosstalk_240 of ``signoff/kilnread_column.toml`` at every corner, and the
       63-aggressor estimate as its stretch row crosstalk_63

Review of the drawn leaves and the macro
----------------------------------------

The landed main was cloned clean and signed off whole (184 CPU-minutes, 28.0 minutes on 8 cores), the
trim DAC's carries were measured over 32 mismatch samples at tt on the extracted DAC, and the leaf
scripts, the macro script, its LEF and the wire-load generator were read. Rows that name
``signoff/kilnread_column.toml`` or an integration record belong to work that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R35
     - kr_trimdac's major carry (otrim 63 to 64) stepped 0.84 of the mean step on average, with
       0.50 step sigma over 26 samples at tt; most dies trim near that carry.
     - degrades margin of the trimmed-level row
     - Every steering switch was W=0.42 and also its cells' cascode, so its source rose with its
       bit's current and bit 6's cells gave about 0.8% less current. Each switch is now sized to
       its bit's current, and the carry reads 0.99 step without mismatch at every corner.
     - carry rows of ``signoff/kr_trimdac.toml`` (without mismatch, and mean and sigma over 16
       samples); trimmed_level
   * - R36
     - LEF pins on metal 4 across its direction and off the track grid; no metal 5 obstruction over
       the detector lines and the MIM plates; 3 um supply stubs.
     - blocks integration, coupling hazard
     - Not done yet: pins on the grid, metal 5 obstructed, supply straps.
     - placement and routing of the macro beside kr_ctrl (not built yet)
   * - R37
     - The wire loads turn every coupling between top nets into a grounded capacitor, and no
       conversion runs on the macro's flat extraction.
     - degrades trust in the extracted rows
     - Not done yet: couplings between nets, port loads, a shield between rst_a and cmp_a, and a
       conversion row on the flat extraction.
     - conversion row of ``signoff/kilnread_macro.toml`` (not built yet)
   * - R38
     - 40% of the macro is empty beside the 464 um tall kr_core.
     - degrades the area row and the column's pitch
     - Not done yet: kr_core refolded and the leaves packed.
     - area stretch row of ``signoff/kilnread_macro.toml``
   * - R39
     - Comments that the code beside them contradicted: kr_comp's mirror pairs, kr_bias's string
       centroids, the level segments' length, a unit's current density.
     - cosmetic
     - The comments now say what the placement and the sizes do (the input pairs are A B B A, the
       summing mirrors are not on a common centroid; three strings a side in a row of six leave
       their centroids 2.6 um apart; 63.79 um segments; 1 uA a square).
     - reading of ``layout/kr_comp.py``, ``layout/kr_bias.py`` and ``circuits/kr_bias.spice``
   * - R40
     - With every leaf extracted the phase margin at 36 dB fell to 58.1 degrees at ss_cold.
     - degrades margin
     - The network's feedback factor and the input pair's capacitance behind the network's taps
       put two poles near 300 kHz. The Miller capacitor is now 7 pF (6 before) and the nulling
       resistor about 20 kohm (10 before): 64.4 to 68.0 degrees at the four corners and 67.2 at the
       ff, 85 C, 1.62 V crossing, with the 43 dB bandwidth at 37.4 kHz at ss_hot (signoff sim of
       the loop and bandwidth benches and signoff run of ``signoff/ff_hot_loop.toml``, extracted
       leaves). An 80 kohm resistor and a 40 kohm one made the comparator chatter at its crossing;
       every conversion now fails where cmp rises more than once before its latch (Design failures,
       Main amplifier; the record of phase-margin attempts).
     - own phase-margin rows at 62 degrees in ``signoff/kilnread.toml`` and
       ``signoff/ff_hot_loop.toml``; the single-rise check of every conversion
   * - R41
     - The whole CI took 184 CPU-minutes, and 86.6 minutes pinned to 2 cores, before the column.
     - blocks the column on a small machine
     - ``make signoff`` prints every configuration's CPU time and the total. Conversions run a
       short dwell with a time point on every clock edge, the channel's static, conversion, ramp,
       spread and start-up decks take KLU, and the power row runs a short transient (Design
       failures, CI time). The static points of a channel run in one ngspice process that alters
       the trim bits' sources, the ramp's codes in another, and ``make signoff`` runs no more jobs
       than there are cores: nine configurations side by side had taken twice the CPU of the same
       work one at a time. make signoff of a635cbd took 79 CPU-minutes and 12.6 minutes on 8 cores.
     - CI log with each configuration's CPU and wall time
   * - R42
     - The stock flow's power script connects only the standard cells' supply names, so the
       macro's vdda, vddd and vss would float.
     - blocks the integration proof
     - Not done yet: an own power script and a check of every macro supply pin.
     - integration record (not built yet)
   * - R43
     - The stock flow would buffer det_a, det_b and iref.
     - blocks the integration proof
     - Not done yet: those nets kept from buffering and checked in the final netlist.
     - integration record (not built yet)
   * - R44
     - A dark conversion took about 26 CPU-seconds, 19.2 us of its 21 us dwell, so the column's
       rows and the macro's conversion row would need about 237 CPU-minutes.
     - blocks the CPU budget and the 30 minutes
     - Conversions from the settled point run kr_ctrl with a 16-clock dwell from a second image;
       kr_ctrl keeps its product dwell (then 192 clocks, now 224), held by the logic bench and
       ``make backtoback``.
     - conversion_cpu_s of the frame; CI log with each configuration's CPU time
   * - R45
     - A grounded metal 5 plate over the MIM arrays would add about 0.14 pF to the ramp and
       0.21 pF to the Miller node.
     - degrades margin
     - No plate over the MIM arrays; the LEF's obstruction alone is to keep chip wiring away (with
       R36, not done yet).
     - ramp and phase-margin rows
   * - R46
     - With 0.50 step sigma at the carry, a row that holds every carry within 0.5 step fails in most
       runs, and larger units would slow start-up to about 0.9 ms.
     - the carry row as first planned would fail
     - The systematic part is removed (R35) and the random part printed as a figure over the
       mismatch run; units unchanged.
     - carry figures of ``signoff/kr_trimdac.toml``; trimmed_level; startup
   * - R47
     - The frame's comparator delay (142 to 167 ns) and kr_comp's delay row (76.8 to 89.0 ns)
       name one quantity with two values; the frame reads the input difference at the edge, after
       the comparator's own kick.
     - cosmetic
     - The frame prints the delay from the static trip point, as kr_comp's row counts it
       (80.7 ns at tt), apart from the effective offset on the ramp that the trim uses and its lag
       behind the static trip (157.1 ns), which is the model's comparator term.
     - frame's cmp_delay_ns, cmp_effective_offset_mv and cmp_lag_ns; the datasheet's Results
