# Phase margin of 62 degrees at 36 dB with every leaf extracted

The design keeps 62 degrees of phase margin at 36 dB, 7 above the specification's 55, at every corner and at the ff, 85 C, 1.62 V crossing. With every leaf extracted it read 58.1 degrees at ss_cold and 60.8 at the crossing (CI run of eef1349). The third attempt meets it.

## Attempt 1: a larger nulling resistor

The loop's extra phase lag comes from the network: the OTA input pair's gate capacitance behind the network's taps gives two poles near 300 kHz at ss_cold, against 93 kHz of crossover. kr_ota's nulling resistor went from about 10 kohm to about 80 kohm, which puts its zero near 350 kHz. The loop bench on the extracted leaves read 75.5 to 77.7 degrees at the four corners and 78.5 at the crossing. The whole sign-off then showed the comparator chattering at its crossing (cmp rose, fell within 0.1 us and rose again two counts later) in 9 of 16 trimlevel samples at tt and at ss_hot, which no row had measured before. The resistor was taken back. Best figure kept: 58.1 degrees at ss_cold (the 10 kohm resistor).

## Attempt 2: a nulling resistor of about 40 kohm

Half of attempt 1's resistor (two w=0.35 segments of 21.6 um) puts the zero near 600 kHz. The loop bench read 66.2 to 69.5 degrees at the four corners and 69.0 at the crossing, the bandwidth bench 41.0 kHz at ss_hot (signoff sim, extracted leaves). Every conversion now fails where cmp rises more than once before its latch, a check that attempt 1 had shown to be needed. With it, 2 of the 16 trimlevel samples at tt and the model bench at ss_hot stopped on a chattering comparator (cmp rose at 3.363 us, fell at 3.486 us and rose again at 3.647 us in sample 2, while aout rose 10 mV above its dark level as the ramp neared it). The same check passed every one of those runs on the 10 kohm design. Not kept.

## Attempt 3: 7 pF of Miller capacitance and about 20 kohm

The three Miller plates grow from 40 x 25 to 40 x 29 um (7 pF in all), which moves the crossover at ss_cold from 93 to 83 kHz, away from the network's poles, and the nulling resistor is about 20 kohm (two w=0.35 segments of 10.8 um), a zero near 1.3 MHz, twice the impedance at aout that the 10 kohm design had and half of attempt 2's. The loop bench read 64.4 degrees at ss_cold, 67.1 at ss_hot, 67.3 at tt and 68.0 at ff_cold, and 67.2 at the crossing (signoff run of signoff/ff_hot_loop.toml); the 43 dB bandwidth 37.4 kHz at ss_hot against the 20 kHz limit (43.9 before). All 16 trimlevel samples at tt, the frame and the model bench at ss_hot passed the single-rise check (signoff sim, extracted leaves). Kept; the rows at 62 degrees are met.
