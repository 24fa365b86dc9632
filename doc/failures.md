# Design failures

Each note gives what went wrong, why, and what we changed.

## kr_bias

- The circuit never started on a supply ramp: vbnc came from a PMOS unit that needs vbp, which needs the NMOS cascode on vbnc, so the input cascode stayed off and iref drove its pin to 163 V in the startup bench. A short NMOS follower from the iref pin onto vbnc now lifts vbnc while the pin is high; settled, its gate sits 0.24 V below its source and it is off (startup 91.8 us at tt afterwards).
- The level read 0.23 V instead of 0.3 V. The ten-unit mirror was drawn as one W=40 device, which sits in another width bin of the kit's model and carried about 7.7 uA. The copy is now ten repeated unit lines (level 0.299 V at tt, 0.306 V at ss_hot with typical resistors).

## kr_preamp and kr_gainnet

- The preamp gives a differential gain of 3.3 to 3.5 instead of the planned 5.4, because pfet_01v8 reaches only about 17 /V of gm/Id at 67 nA/sq (n U_T near 57 mV, not 37 mV). The loads stay at 0.2 V and the gain network spans 18.0 to 40.3, which keeps 36 to 43 dB referred to the drains at typical.
- A 20 uA tail drawn as one W=80 pfet from the W=4 unit carried 15.4 uA, for the same width-bin reason. Every bias copy is built from repeated unit lines.
- Operating points with the res_xhigh_po strings printed overflow errors and singular-matrix warnings, worst at ss_cold, because the body resistor is a behavioural expression that overflows when an early Newton step throws a node far off. The benches set .option rshunt=1e12 (1 Tohm from every node, about 3 uV at aout).
- The gain bench read steps of -228 and +230 dB at ss_cold. At tap 6 the operating point had aout at 2.50 V, above the 1.62 V supply, and the top string nodes near -880 MV: gmin stepping failed and source stepping ended on a false point, where the body's voltage coefficient (1 + 0.12 - 0.12 sqrt(1 + (1.3 V/l)^2)) has made its resistance negative. It appears only under the HSPICE compatibility mode that signoff runs ngspice in, and a fresh deck at that tap gave the same false point, so it is no leftover of the previous analysis. A supply ramp as the operating point (optran) was tried first and ended in the bias's zero-current state (level 12 mV), so it is not used. The gain deck now checks every operating point (aout, level and the top string nodes inside the rails) and solves a false one again with the spice3 gmin ladder (gminsteps=100), which found the true point (aout 0.388 V); a point still false withholds the figures, so both rows fail. The same deck passes at all four corners, and the retry count is printed as op_retries.

## kr_trimdac

- Start-up took 101.3 us at ss_cold against 100 us. The divider ended in a 14 nA diode that had to charge the gates of all 151 cells (about 3 pF), and 14 nA moves 3 pF only about 0.5 V in 100 us. The divider now divides by 9 and then by 40, so the last diode runs at 111 nA and mirrors into forty 2.8 nA fingers; start-up reads 17.1 us at ss_cold (startup bench, schematic, 2026-12-22).

- The major carry (otrim 63 to 64) stepped 0.85 of the mean step without mismatch at tt, on the schematic and on the extraction alike (1.051 against 1.241 LSB, trimstep at tt on the extracted DAC). Every steering switch was W=0.42 L=0.5, and the switch that is on is also its cells' cascode with its gate at ground, so its source rose with its bit's current: 0.849 V for bit 0 and 1.057 V for bit 6 at tt. Bit 6's cells thus had 0.21 V less across them and gave about 0.8% less current than bit 0's, which the 63 cells of the lower bits did not share. Each switch now carries the same current a micron: 0.42, 0.84 and 1.68 um for bits 0 to 2 and one to eight 3.36 um units for bits 3 to 6 (three for the fixed cell). The carry reads 0.99 step without mismatch (trimstep at tt, extracted DAC, against 0.847 before), and 0.985 to 0.989 at the four corners in a scratch deck of the schematic DAC with its loads held at 0.2 V. The 3.36 um unit sits in another width bin than the narrow switches, which leaves about 1% of a step. Over 32 mismatch samples at tt the carry was 1.12 step on average with 0.63 sigma, against 0.89 and 0.52 for the old switches; the draws differ between the two netlists, so the samples are not paired.
- The trimstep deck read the amplifier at its low rail as a false point, so 6 of 32 mismatch samples gave no figure: at otrim 0 a die with a low offset asks for a dark level below ground, aout stops near 18 mV, and the closed-loop gain falls below the deck's 20 dB floor. A point at a rail now keeps every rule of the check but the inputs' one, lies within 0.1 V of the rail of its end of the range, and has lost more than 1 dB of code 64's gain; its code is not read, and the next code inward (16, then 32) closes the range. At 27 mV (tt, otrim 0, the detector input lowered in a scratch copy of the deck) the gain was 0.82 dB under code 64's and the dark level about 0.15 LSB off the straight line, so such a point is read. Every one of 32 samples then gave a figure, 10 of them from otrim 16. The deck sets the later codes on the bit sources instead of a reset, which took 8.7 s of CPU a code, and checks the AC analysis's own operating point, so a run at tt takes 30 s of CPU instead of 77.

## kr_ramp and kr_comp

- The ramp trim step was 2.25%, so ss_hot and ss_cold needed rtrim 13 of 15 and ff_cold needed 3, which left about 4% of range for mismatch. An rtrim LSB is now two unit cells on 46 base cells, 3.19% a step with -25.6/+22.3% of range at every corner (ramp bench, schematic).
- With that step the untrimmed full scale still spread 6.4% sigma over 16 samples at tt, and one ss_hot sample needed rtrim 15 and reached only 0.983 V. Scratch runs with the mismatch of chosen devices removed (mult=1e6) showed about 4% from each side of the 1 uA NMOS mirror: kr_bias's W=2 L=2 reference diode and the ramp's single W=2 L=2 replica. The replica is now nine units in three series strings (4.6% sigma at tt, 4.05% at ss_hot, every sample trimmed within 0.987 to 1.016 V). The strings carry 4.6% less than one unit, so the replica diode went from 389 to 371 units. kr_bias's reference diode is unchanged, so the range covers only about 2.2 sigma of spread at ss_hot, against 4 in the budget.
- kr_bias's single W=2 L=2 reference diode then left the ramp trim range only about 2.2 sigma of spread at ss_hot, against 4 in the budget, and the step was 2.97% at the ss, 0 C, 1.62 V, low-passive crossing, against at least 3.0%. The diode, and the NMOS copy that sets the PMOS reference, are now three strings of three units as the ramp's replica is, and the base is 44 cells, so a step is 2/60 of nominal. Ramp bench, schematic, 16 samples a corner: sigma at rtrim 8 is 2.27% (tt), 2.04% (ss_hot) and 2.41% (ff_cold), so the range leaves 6.0 sigma at ss_hot and 5.8 at ff_cold. The step is 3.29 to 3.30% at those corners and 3.03% at the low-passive crossing. The trim DAC unit and the comparator's NMOS tail still copy the diode as single units, so we expect them about 4.6% above their old currents, the difference that the replica's strings showed against one unit (not measured on its own); the gain bench at ss_cold gave a trim step of 1.343 LSB, against 1.279 before. Input noise at tt fell from 52.1 to 31.8 nV/rtHz (noise bench, extracted core), which puts most of the old figure on the single diode's noise, copied into the trim DAC.
- The ramp bench measured kr_ramp without the top's 0.1 pF wire load on the ramp, so a trimmed channel ran its ramp about 2.2% low (0.991 V at tt, found by the model's ramp fit). The bench now carries the top's wire loads and holds the comparator's other input above the ramp, and the replica diode went from 371 to 363 units to keep the range centred.
- The comparator's tails were single W=16 and W=8 devices mirroring W=4 and W=2 units, and its second-stage load a W=8 device from two units. In the kit's next width bin they carried 22% more (NMOS tail) and 20% less (PMOS tail) than the ratio. All three are now m=N mult=N of their unit: 4.06 and 4.05 uA in the tails at tt, and the delay at 0.25 V fell from 51.5 to 47.9 ns.

- The ramp current came out 3.7 times too high (576 nA) from a 282 um diode mirrored into W=1 cells, since weak-inversion current of pfet_01v8 is far from proportional to W below about 10 um. Diode, cascodes and cells are now counts of identical W=1 cells, written with m= on the kit device.
- Those m= copies (276 in the replica diode and its cascode, 44 in the output cascode) first carried mult=1, so every copy took one W=1 device's full threshold draw, and the ramp current swung about 7% sigma in mismatch runs (one trimlevel sample reached only 0.904 V at rtrim 15). They now carry mult=N beside m=N, which the kit's mismatch term divides by.
- The source node dropped 0.1 V for 150 ns at count start and the ramp lagged about 1 LSB, because the idle cascode's source floated down and shared charge on switching. One always-on cascode with a transmission-gate steering pair below it, and a dump node held near the level by an LVT diode, fixed it.
- The comparator had -12 mV of systematic offset at 0.25 V with L=1 summing mirrors (0.9 V of VDS mismatch). Mirrors at L=2 give -6 mV effective at tt; L=4 cut it further but pushed the delay past 100 ns.
- With L=4 mirrors the comparator needed about 120 ns at 0.25 V. L=2 mirrors and an LVT minimum-width second stage give 48 to 55 ns at 0.25 V and 29 to 36 ns at 1.38 V.

## Trim target

- With the offset target taken from the comparator's own ramp transient (level plus 16.5 LSB less -6 mV), the trimmed dark code read 20 at tt. The conversion counts about 3 LSB later than that bench predicts, from the ramp's start against count 0 and the synchroniser's alignment, which the comparator bench does not see. The target then came from one conversion at otrim 64 and the settled dark level there, and the trimmed dark code read 17 at tt.
- That conversion read code 0 on every die whose untrimmed level lay below the ramp start, and the search stopped there: 7 of 16 trimlevel samples at tt gave no value in the sign-off run of 2026-12-22. The procedure now searches first against the comparator bench's offset, converts once at the code found (inside the range on every die the trim can reach), takes the chain's offset from the place of that conversion's crossing inside the count, and searches again against it. trimlevel judges the result by one more dark conversion at the codes found, against the middle of code 16: all 16 samples at tt lay within -0.65 to +0.59 LSB (trimlevel --samples 16, schematic).

## kr_ctrl co-simulation

- An op before tran in one ngspice run left d_cosim with no ports and every output stuck at 0. Each ngspice process now runs exactly one analysis.
- d_cosim sets every output to zero at the operating point, so the analog started with ramp_rst low and no gain tap selected. Each analog-facing output passes a d_dlatch whose initial state holds the idle value until a release at 20 ns.

## Logic bench

- Icarus 13 has no `inside` operator and refused an automatic variable declared in an always block, so the channel stand-in forks its crossings from automatic tasks.
- `$isunknown` of a function call always returned 1 in Icarus. The result is stored in a variable first.
- A `case` on an element of a string array made vvp print `VVP ERROR %cmp/u` and carry on, and the bench counted 254 false errors. The continuation is read as an integer, and benches/logic.py fails on any vvp error text.
- Two RTL mutations first passed the bench: dropping `!start` from the code write, and writing by the live `lit`. The bench now inverts `lit` after every start and checks both code registers right after each start edge. All 14 scratch mutations of kr_ctrl are caught (one, no reset on code_dark, only by the reset test).

## Model and its fits

- The fit deck first named the trim DAC and network inputs otherwise than its sources, so those inputs floated and every gain setting fitted the same gain. The node names now match.
- Fitting the ramp with the ramp bench's deck gave code_error 5 at tt, because that deck lacked the top's 0.1 pF wire load on the ramp (see kr_ramp above). The fit's ramp deck carries the top's wire loads.
- The comparator load in the ramp deck tripped near count 152 and kicked the level by 2.1 mV through the shared bias lines. The comparator's other input now sits above the ramp, and the ramp is measured against the level at the fall of ramp_rst.
- The comparator's DC sweep of 1201 points restarted every point with gmin stepping under signoff's HSPICE compatibility mode, 158 s of CPU at tt against 1.4 s without that mode. A DC servo holds the comparator at its trip point in one operating point instead (4 s), in the comparator bench that every trim runs as well as in the fit.
- One ngspice reset per amplifier operating point took 181 s of CPU for 23 points. The deck alters its sources instead, and the first point's node voltages become nodesets for the rest: 43 s at ss_hot.
- With one comparator offset taken at the level, the model read 2 codes below the transistors at mid-scale (tt). The comparator's offset moves from -7.2 mV at the level to -2.6 mV half a volt above it, and its delay from 48 to 32 ns, as the complementary pair hands over. The model now carries both as slopes against the input level, and the error is 1 code (model bench, tt, extracted core).

## Flow of kr_ctrl

- A 70 um die reached 88% utilisation with the port and hold buffers, and detailed routing began with 76 DRC markers. A 90 um die places at 50% and routes clean.
- With cmp's input delay counted from the mean clock arrival, the register's 0.74 ns clock latency fell inside the 2 ns bound on the wire to the synchroniser. cmp now counts from the ideal edge.
- The flow takes ABC's target from the SDC's period and reads it as ps, so 100 ns became 100 ps. ABC_CLOCK_PERIOD_IN_PS is set to 100000.
- No report of the flow prints the derate; OpenSTA writes it back into the final SDC as one early and one late line for cell and net delays, and flow/flow.py reads it there.

## Amplifier benches and operating points

- The gain deck counted its retries and false points in the plot of the analysis that found them, so a false point at an early tap was forgotten by the end of the loop and could not withhold the figures. The counts now live in the const plot.
- The four amplifier decks were folded into one fixture (benches/channel.spice). With the loop probe, the string-current probes and the port wire loads placed ahead of the network, true gmin stepping failed at ss_cold and source stepping ended on a point whose node voltages looked right but whose loop had no gain (loop_dc_db of -109 dB). With those elements placed after the network, as in the separate decks, true gmin stepping converges at every corner again. The order is noted in the fixture.
- An option set inside a script that a deck sources does not reach the analysis that follows, so the retry with the spice3 gmin ladder did nothing from there. The check stays in benches/op_check.ngs and the deck sets the option itself.
- The loop deck read its two runs from the plots ac1 and ac2, but a retry adds an operating-point plot and ngspice then numbers the second AC plot ac3. The voltage-injection loop gain is now copied into the const plot.
- The static channel deck first required the amplifier's inputs to agree within 5 mV, which fails by design at the 12 mV over-range input, where the amplifier sits at the top of its swing. The check now tests the rails, the level and the network's string nodes.
- On sample 10 of the mismatch run at tt, kr_trimdac's code 64 read 1.9 mV (about 1.4 steps) below code 63, an error at the DAC's major carry. The search read its direction from those two codes, so it ran the wrong way and stopped with a target inside the range. The offset searches now take the direction from the design (a higher otrim raises the dark level), and a pytest case with that carry error checks it.
- The trim's settled operating points had a looser check of their own and no retry. In the first whole run with the new sizes, frame at ss_cold stopped on a false point (aout 0.016 V, level 2.511 V), and trimlevel sample 10 stopped with a target inside the range that the search could not reach, because one false point bent its measure. The settled points now come from the same static channel deck as each conversion's start, with its check and retry. That deck then still ended on the false point at ss_cold (otrim 64, rtrim 12) after the retry, until it was given the amplifier benches' nodesets on the level, aout, the amplifier's inputs and the string nodes. Under signoff's hsa compatibility mode the same point was still false after both solver paths, so as a last step the channel settles for 80 us in a transient from those guesses and the point is solved again from where it settled (aout 0.395 V, the true point).
- In the next whole run the frame at ss_hot trimmed to code 4. Its settled point at otrim 56 had aout just inside the rail, so the rail check passed it, and the second offset search bent around a dark level of 326 LSB. Below full scale the static check now also asks the amplifier's inputs to agree within 5 mV; the same point is then solved again and reads 6.0 LSB.
- A lit conversion at ff_cold stopped on a time reversal in the Icarus shim: ngspice rejected a time step after kr_ctrl had run 0.7 ps ahead. The conversion is run once more with a smaller largest step (then half of 10 ns; now 10 ns after a first run at 40 ns, see CI time); in a rerun of that case the run that met the reversal and the repeated one both read 125. At ss, 0 C, 1.62 V with low passives (make crossings) a dark conversion met a reversal in both runs, at the same clock edge just after its crossing. A conversion now stands there only if both runs wrote the same codes at the same latch times (both read 17), and fails otherwise. The reversals came with the event-domain clock: each clock edge is an event that Icarus has already taken when ngspice rejects a step across it.
- After the bias diode became nine units, the loop bench at the fs, 0 C crossing read a loop gain of -207 dB at DC and its measures failed (make crossings). Every node of that operating point lay inside the rails (aout 0.273 V, the level 0.252 V), so the rail check passed it, and the loop still had no gain. The loop deck now solves both injections again with the spice3 gmin ladder when the loop is under 40 dB at DC, as the gain deck does for an AC point with no gain, and measures only a loop that has its gain (81.0 dB and 67.7 degrees there after one retry). The option has to follow each reset, which drops it.
- The spread deck counted its retries in a vector of the first operating point's plot, which the second op replaced: the first sample to meet a false point at otrim 64 (sample 4 at tt, after the Miller capacitor grew) stopped on "&retries: no such variable" with no figure. The count is now made in the const plot before the first analysis, as the gain deck does (spread met at 11.76 LSB sigma over 48 samples, signoff sim).

## Drawn leaves

- Drawn as it stood, the ramp would have listed 895 units in its extraction, 726 of them the replica diode and its cascode at the full 1 uA, which roughly doubles the channel's device count. The replica is now fed from a divided reference current: two NMOS strings of 13 and 14 units in series pull 148 nA, so the replica needs 52 source cells and 13 cascodes. The drawn ramp lists 264 devices, and one dark conversion at tt took 27.2 s of CPU with the ramp extracted against 24.9 s with its schematic in the same tree.
- The extracted ramp ran 6.7% slower than its schematic. Magic extracts the plates' metal 4 over the metal 3 bottom plate as about 0.19 pF beside the MIM device, and the cascode output node carried about 40 fF of wiring. The sink strings were lengthened (4% more current) and the cascodes placed beside the switches, so the trim is centred for the extracted ramp, which now reads 0.984 V at rtrim 8 at tt while its schematic reads 1.050 V.
- The ramp's minimum-length rows failed poly.2 and li.3 with shared strips; those rows are now drawn with their fingers apart.
- The ramp's cascode gate resistor as 13 segments of 90 um made its column 100 um tall. It is 26 segments of 45 um.
- Source rows with unequal lane counts put the centroids of the ramp's cell groups up to 0.46 um apart in y. Every row now holds four groups, and the six groups share one centroid in the drawn geometry.
- With an earlier drawing of the ramp's array, the ss_hot frame's static point at otrim 0 and rtrim 12 failed with a time step too small and then NaN after the retry. Removing either half of the 32 shorted end dummies made it converge, and so did the final drawing. The cause was not found; the point is fragile there.
- Drawn as it stood, the comparator's delay at a 0.25 V input rose from 48 ns on its schematic to 159 to 169 ns on the extraction, from about 20 fF of wiring on the first gain node and 30 fF on the second. Trunks in name order had put the first gain node beside the second stage's output (about 7 fF between them). The trunks are now ordered to keep the first node short and apart (1 fF left, 99 to 110 ns at tt), and the tails are eight units each instead of four, which gives 76 to 88 ns extracted for about 16 uW more at tt. A 2:1 mirror into the first node added as much wiring as it gained (143 ns).
- The comparator's L=0.15 inverter gates failed poly and li spacing in a shared-diffusion row. The inverter is L=0.25.
- The level resistor's w=1 is not a width that the kit characterises. It is two segments at w=1.41 and l=63.79, which keeps the level at 0.299 V at tt.
- The spread deck checked its operating point with its own copy of the rules. Moved to the shared script, it failed every sample, because ngspice sets const.wild only where the const plot already holds it, and the spread deck had no control block before its first analysis. It now creates the flag first, and a test holds every deck that sources the check to that.
- With every leaf extracted, the gain, loop and bandwidth decks and the model fit's first point ended on false operating points at ss_cold, and the gain and loop decks spent over 14 minutes of CPU in a transient operating point before the run was stopped. The network's top strings are now written in the sixteen pieces that the layout draws, and the joints inside each quarter had no start guess. They now start on a straight line between their quarter's ends, and the three decks meet their rows at ss_cold (gain steps 1.0018 to 1.0038 dB, 48.8 kHz, 59.5 degrees after two retries).

## Drawn macro

- After the leaves' pins moved to their top edges, where the macro's risers meet them, the power deck read -49320 uW at tt: its transient started from an operating point with aout at 2.43 V, and vdda took in 27 mA over the conversion. The longer trunks change only capacitance, which an operating point does not see, so the solver took another path to another point; we did not find which change in the extracted netlists moved it. The deck had no start guess. Run by hand without the HSPICE compatibility mode that the sign-off sets, the same deck found the true point (177.1 uW). With its six main nodes started near their operating point it read 177.12 uW at tt, but in the CI run of 75bdb0a, with the drawn macro's wire loads, it met a time reversal in the Icarus shim at its end marker even at 10 ns, which the sign-off reads as an error, and the row had no value. A plain deck can neither start from a checked point nor run again, so the power row is now a command bench (benches/power.py) on the conversion decks' own code: it starts from the static channel's operating point, fails on a start more than 2 mV away, and after a reversal runs again at 10 ns. It reads 177.13 uW at tt, at 40 ns and with no reversal (signoff sim of the power bench on the tree committed as eef1349, and 177.1 uW in the CI run of eef1349).

## CI time

- With the 192-clock dwell and the extracted core, the first whole run's spec check took 41 minutes on 8 cores, and one lit conversion took 160 s of CPU. Three quarters of the transient's time points sat on the edges of the analog clock, which fed only kr_ctrl through its pin resistance and an ideal bridge and drove no analog node. The clock is now an event-domain oscillator at the same edges: the same lit conversion reads the same code (133) in 44 s, with 3465 time points instead of 9788. The other logic inputs keep their analog sources, which switch a few times a conversion.
- A second conversion at codes that one bench had already converted repeated the first exactly. TransistorChannel runs each dark conversion once for each pair of codes, so frame's trimmed dark conversion and trimlevel's judging conversion reuse the search's conversion when the search ends on its codes.
- With every leaf extracted, one dark conversion took 70.6 to 90.0 s of CPU at the four corners in the CI run of b0c4dff, against 27 to 34 s with only the core extracted, and signoff/kilnread.toml took 2434 s on 6 cores. The whole CI took 40.7 minutes, over the 30 minutes aimed at. The ramp's own share is small (27.2 s against 24.9 s at tt), so the rise comes with the extracted network and trim DAC, as that run read it.
- Timed by parts, the extraction's own share is about a fifth: one dark conversion's transient took 44 s of CPU with every leaf extracted and 35 s with every leaf as its schematic, six such runs side by side (tt, otrim 65, rtrim 9). The rest was work that the benches asked for. Its 2324 time points were set by the 10 ns largest step over the 19.2 us dwell; each settled operating point took 9 s, most of it gmin stepping; and a conversion solved again the point that the trim search had already found at the same codes. In a whole run of signoff/kilnread.toml on 8 cores (b4dc2d3, 42.3 minutes, file times of each bench's folder), the 16 trimlevel samples took 5907 s of the benches' 16760 s, the ramp bench 2353 s, frame 2086 s and the model bench 1532 s.
- A settled point started from the point of the nearest code found before still needed gmin stepping, and Newton's method did not converge from it even in 1000 iterations: the trim bits' complements and the switch nodes sat on the old code's rail. Left out of the start (every node within 0.1 V of a rail), the point converged at once, across otrim 65 to 0 too, to within 2 uV at aout. The model fit's amplifier deck met the same at its seven otrim points, which had needed true gmin stepping.
- The first warm-started frame at tt named every settled point by its codes alone, and the lit and over-range conversions, which run side by side in processes of their own, wrote and read the same settled_o66_r9 files as the dark point: all three reported aout 0.834 V. The settled files now carry the detector input in their names, and the frame's conversion processes take the trim's points with them, so a dark conversion does not solve its point again.
- The noise deck's spectrum sweep first read no onoise_spectrum: a noise sweep of more than one point ends in the plot of its integrated noise. The deck now steps back to the spectrum's plot before reading it.
- Conversions now take 40 ns as their largest step and, after a time reversal in the Icarus shim, 10 ns. The 50 conversions of that run, repeated at 40 ns, wrote the same codes, their crossings moved at most 0.014 counts and 8 of them met a reversal (4 at 20 ns, none at 10 ns). The ramp transients take 80 ns and the start-up deck 200 ns: that run's decks, repeated at tt, read 0.978663 V at 20 ns and 0.978673 V at 80 ns (rtrim 8), and 22.94 us at 50 ns and 22.96 us at 200 ns. The power deck makes its clock in the event domain; at 40 ns it met a reversal at the end marker, which the sign-off reads as an error, so it keeps 10 ns. The noise deck takes its spectrum in one sweep, and the gain deck checks the AC analysis's own operating point: ngspice solves the point again for every ac and noise analysis, so each point had been solved twice, and in the noise deck seventeen times in all. The gain deck's figures are unchanged to the last printed digit at tt and ss_cold, and the noise deck's at tt and at its worst corner. CI on clean clones of 6634157, b3b3ecf, 7c4aa7a and b35c4ee then took 19.6, 22.8, 20.1 and 22.1 minutes, with every configuration at SIGNOFF PASS.

- The CI run of 82abdf4 took 184 CPU-minutes (user plus system), and the same CI pinned to 2 cores took 86.6 minutes of the 120 that a CI run may take there, before the column adds four channels to every conversion. The tally below is the CPU time of one `signoff sim signoff/kilnread.toml BENCH --corner C --samples 0` for each bench and corner on the tree of 82abdf4 (every leaf extracted), the mismatch rows with their sample counts, and one `signoff run` of each other configuration, in seconds. Each `signoff sim` also extracts the leaves that it names (about 18 s of CPU). The runs went six at a time on 8 cores beside other work, with a load near 13, so each figure reads higher than the same run alone: their sum is 291 CPU-minutes against the CI run's 184. The shares are what we went by: the 16 trimmed-level samples took a quarter, the sweep a sixth (each of its 24 conversions solved its static point from a cold start, and 5 met a time reversal and ran again at 10 ns), the four frames another sixth and the ramp's 32 mismatch samples a ninth.

| Bench | tt | ss_hot | ss_cold | ff_cold | Mismatch run |
|---|---|---|---|---|---|
| frame | 638 | 820 | 710 | 667 | |
| trimlevel | | | | | 3917 (16 samples at tt) |
| sweep | 2659 | | | | |
| ramp | 51 | 47 | 65 | 39 | 1742 (16 samples at each of tt and ss_hot) |
| spread | | | | | 1028 (48 samples at tt) |
| drift | 356 | | | | |
| model | 226 | | | | |
| power | 102 | | | | |
| gain | 189 | 191 | 364 | 82 | |
| loop | 81 | 73 | 140 | 43 | |
| noise | 131 | 126 | 209 | 59 | |
| bandwidth | 69 | 72 | 118 | 43 | |
| startup | 88 | 86 | 87 | 75 | |
| resnoise, logic, flow | 3, 3, 205 | | | | |

| Configuration | CPU (s) |
|---|---|
| kr_trimdac | 426 |
| kr_gainnet | 376 |
| kilnread_macro | 313 |
| kr_ramp | 276 |
| kr_bias | 152 |
| kr_core | 151 |
| kr_comp | 137 |
| ff_hot_loop | 48 |
- Conversions from the settled point started with the ramp already in reset and aout settled, yet each simulated kr_ctrl's 192 clocks of dwell first, 19.2 us of a dark conversion's 21 us. The co-simulation wrapper now takes a short dwell of 16 clocks in a second image (build/rtl/kr_ctrl_cosim_short_dwell.vvp), which every conversion from the settled point uses; a conversion fails where the level or aout moves by more than 0.01 LSB before its first count. kr_ctrl keeps its 192 clocks, which the logic bench holds, and the back-to-back run keeps the product image, because there the ramp has just been reset from full scale.
- The time reversals in the Icarus shim came at kr_ctrl's output edges. Its outputs change on a rising clock edge, one ngspice step after it; d_cosim cuts that step back to just after the edge, and ngspice solves it again from the last time point, up to a whole step before the edge. That long step often failed its truncation-error check, and the shorter step that replaced it ended before the time that kr_ctrl had already reached. A square wave on the clock's control now puts a time point on every clock edge and halfway between, so the step solved again is under a nanosecond long, and the largest step is half a clock. The 10 ns run after a reversal stays as a guard.
- ngspice used its default sparse solver. With `.option klu` a static point of the channel took 9.9 s of CPU against 20.9 s, and a conversion 23.5 s against 37.8 s, with the same node voltages to 10 nV and the same codes and latch times (tt, every leaf extracted, both runs side by side). The static channel, conversion, ramp, spread, start-up and model-fit decks take KLU. The AC decks do not: the gain deck took as long with KLU and its steps moved in the fourth digit, and ngspice runs no noise analysis with KLU at all.
- The power row ran a whole conversion with the product dwell, 971 s of wall time in the CI run of 82abdf4. It now runs the short dwell and the whole count from the checked static point, about 28 us: 184.0 uW at tt against 177.1 uW before, because the count, in which the comparator sits high after the crossing, now weighs more against the idle dwell (stopped a few clocks after the latch, with the comparator still low, it read 169.2 uW). `signoff sim` of the power bench at tt took 62 s of CPU, extraction included.
- The whole sign-off of this tree's first state on 8 cores (`make signoff`, with a frame bench of another worktree beside it) took 246 CPU-minutes and 37 minutes, against 184 and 28 for 82abdf4: kr_trimdac's new carry rows over 16 mismatch samples took 1135 s of CPU and 28 minutes one sample at a time, and one dark conversion read 25 to 80 s of CPU with up to 16 processes on the 8 cores. The short configurations now run two jobs each. The budget of 140 CPU-minutes is not met yet; the trim search in one ngspice process, which the tally puts first, is not built.

- The 211 CPU-minutes of the CI run of a6681d3 were mostly contention. On the tree of c52ed1d, `signoff run signoff/kilnread.toml -j 8` alone took 12.6 minutes and 76 CPU-minutes (a few runs by hand beside it), and the other eight configurations one after another with -j 8 took 1016 s of CPU (kr_trimdac.toml 431 s against 989 s in that CI run) and 4.8 minutes. make signoff had started all nine at once, 24 jobs on 8 cores, with up to 0.9 GB an ngspice process in 23 GB. It now runs the short configurations one after another with two jobs each beside kilnread.toml with the other six (one and one on fewer than four cores).
- The tally of that kilnread.toml run, CPU seconds of the processes in each bench's folders (sampled from /proc every half second): trimlevel 901 in 284 ngspice processes, sweep 480 in 63, gain 420 in 4 (one a corner), frames 508, ramp mismatch 329 in 216, the planted gain-tap fault 308, spread 268 in 48, model 261, noise 192, loop 149, bandwidth 109, startup 100, drift 93, flow 68. A static point's deck (tt, every leaf extracted, one thread) spent about 2.5 s of its 3.2 s of CPU loading the kit's models and expanding the subcircuits and 0.3 s on the operating point from a warm start; the ramp deck loads in about a second.
- The static points of a channel now come from one ngspice process in pipe mode (spice.Session, conversion.StaticSession), which alters the sources of the trim bits, the gain lines and the detector input and solves the loaded deck again; the ramp's codes run in another (ramp.RampSession), and the sweep solves its 24 points in one. Each operating point starts from the nodesets that its process was loaded with, so a process loaded without a point to start from serves one point, and one that starts at another rtrim loads again once a point of that rtrim is known: at ff_cold every point of a process started at rtrim 8 needed dynamic gmin stepping at rtrim 5. The same codes and crossing places came out at tt (frame, ramp, sweep); at ff_cold the trimmed crossing moved 0.003 count. signoff sim, extraction included: frame at tt 108 to 61 CPU-s, at ff_cold 124 to 76, the sweep 480 to 313 (95 s of wall time against 158), trimlevel's 16 samples about 900 to 720; a sample's cold first point (about 10 s) and its two conversions (about 11 s each) stay.
- make signoff of a635cbd (8 cores, with the spread deck's retry mended afterwards, see Amplifier benches and operating points) took 12.6 minutes and 79 CPU-minutes (kilnread.toml 756 s of wall time with -j 6 and 3683 s of CPU; the eight others 1032 s of CPU, ending within 630 s). By folder: trimlevel 631 s in 113 processes, sweep 342 in 31, frames 346, ramp mismatch 226, spread 258, gain at the four corners 568.

## Main amplifier

- With every leaf extracted the phase margin at 36 dB read 58.1 degrees at ss_cold and 60.8 at the ff, 85 C, 1.62 V crossing, against a design margin of 62. The loop loses its phase in the network: the input pair's 0.7 pF a side behind the network's 0.4 Mohm taps gives two poles near 300 kHz at ss_cold against 93 kHz of crossover. A nulling resistor of about 80 kohm (two w=0.35 segments) in place of about 10 kohm put a zero near them: 75.5 to 77.7 degrees at the four corners and 78.5 at the crossing (loop bench, extracted leaves). In the whole sign-off that followed, the comparator chattered at its crossing: cmp rose at count 13.99, fell within 0.1 us and rose again at 16.66, so kr_ctrl wrote 16 and the conversion check stopped 9 of 16 trimlevel samples, the frame at ss_hot and the model bench at ss_hot. The same deck chattered with 10 ns steps, without the time-point grid, and with the product dwell, and not with the 10 kohm resistor (trimlevel samples 1 and 2 at tt and the frame at ss_hot, run again). The larger resistor leaves aout's impedance higher where the comparator's kick arrives. The resistor is back at about 10 kohm, and the phase-margin rows at 62 degrees stand open.
- A nulling resistor of about 40 kohm (attempt 2 in the record of phase-margin attempts) gave 66.2 to 69.5 degrees, and every trimlevel sample wrote a code that agreed with its crossing; a chattering comparator had shown itself before only where kr_ctrl latched on its second rise. Every conversion now counts the rises of cmp from its count start to its latch and fails on more than one: with that check, 2 of 16 trimlevel samples at tt and the model bench at ss_hot chattered at 40 kohm, and none on the 10 kohm design. The comparator's input loads aout as the ramp nears it (aout rose 10 mV in sample 2 before cmp first rose), and a larger resistor leaves aout's impedance higher there. The amplifier now takes 7 pF of Miller capacitance with about 20 kohm (attempt 3): 64.4 to 68.0 degrees, no chatter in those runs.

## Column of channels

- The first column conversion ran to its bound of 1024 clocks: ramp_rst fell 23 ns into the transient, every comparator rose at 1.7 us, and no latch flag ever rose. kr_ctrl_cosim's output vector had grown to 82 bits for four channels, and the Icarus shim of d_cosim keeps one 32-bit value for each port, so only a port of at most 32 bits passes whole. A digital-only deck with the same vectors hung in ngspice. kr_ctrl_cosim now sends its outputs in three ports of at most 32 bits, each at least one bit wide, and the single channel's deck lists two pad outputs after its 31.
- The column's first static point took 75 s of CPU at tt and more than two minutes at ss_cold, where the solver fell to gmin stepping from the channel's start guesses on four channels at once. kr_irefs' copies into the biases made it worse: on a deck of the copies alone, gmin and source stepping failed at ss_cold and ngspice's transient fallback stopped about 5% off. The column's first point now starts from one channel's own static point, repeated on every channel, and from the bias nodes of the settled ramp deck, whose kr_irefs feeds the same biases. The column ramp deck starts its operating points from the last point of a 100 us start-up transient, and the ramp's held process raises on a transient fallback instead of reading its point.
- kr_irefs first closed its PMOS diode through a resistor, as its NMOS side does. At ss_cold that left the NMOS copy's cascode only about 0.07 V, and the copies came out 1.6 to 2.5% low. The PMOS cascode gate now comes from a replica under 200 kohm, as in kr_bias, and every copy stays within 0.02% of 1 uA at the four corners.
- With four comparators and 182 fF of column wire on it, the 4 pF ramp ran about 7% slow and trimmed at rtrim 10, 14, 14 and 7 at tt, ss_hot, ss_cold and ff_cold, which left about 3% of range at ss_hot before any mismatch. The ramp capacitor is now four 21.1 um plates (3.6 pF) at the same current, so the column trims at 7, 11, 11 and 4 and the single channel at 5, 9, 8 and 2. The trim step stays 3.2 to 3.3%. A change of the replica's cell count was not taken, because it breaks the replica's point-symmetric placement in the ramp's array.
- The fit of the ramp's capacitance for the column-size estimate first read the full rise at rtrim 15, and gave loads about 10% high, because the ramp's source slows near the supply at the top of the count. The fit now reads twice the rise over the first 128 counts, and scales it by the compression measured at the trimmed code.
- After the channel became a level of its own, `make wireloads` stopped on "build/extracted/kilnread.spice has no net vbp". signoff's flat extraction names a net inside a level by its path (xch_vbp). layout/wireloads.py looks a net up under its own name and under its path in each level, and fails where it finds none or both.
- A process of the whole column holds about 3 GB, against 0.9 GB for one channel, and a column bench first kept its static points' process open while a conversion ran in another. Four corner runs side by side beside a frame took the machine's 23 GB, and the kernel killed a static points' process at ss_hot (the point was then solved in a process of its own). The static points' process now ends before each conversion starts and is loaded again for the next point, which costs about 15 s of CPU each time.
- The first whole CI run with the column (clean clone of 0e7ceb3) ran out of memory in its first minutes: the column's three jobs each opened a 3 GB process while signoff/kilnread.toml's frames ran four conversions each and its sweep eight, and the kernel killed the column's processes at tt, ss_hot and ss_cold. The run was stopped. Every batch ngspice process of the benches now takes a memory slot of about 1 GB before it starts (three for a process of the column), held as a file lock, and waits while the machine's slots, its memory less 11 GB for the held processes and signoff's own decks, are taken (kilnread/spice.py, Memory).
