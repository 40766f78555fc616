# Length of the tuning runs

## What we saw

The loop bench ran the chosen band at its five control levels for 70 ns each and measured them over 60 to 70 ns, because the note on the fitted oscillator had seen the frequency rise by 0.14% with a time constant near 16 ns after start-up. That rise is no longer there. We ran the bench's own oscillator deck (`benches/loop/bands.sp` as the loop bench writes it at commit a1f1906, schematic with the extracted divider) for 70 ns, one ngspice pinned to one core, with the records written from 0 and more nodes probed. At tt (band 5, the band the bench picks there) the frequency over 8 to 10 ns is 100 ppm above its value over 60 to 70 ns, 13 ppm above it over 10 to 16 ns, and within 8 ppm of it from 14 ns on.

| Level (VDD) | 60 to 70 ns (GHz) | 14 to 24 ns (GHz) | Change (ppm) |
|---|---|---|---|
| 0.25 | 3.16470964 | 3.16469206 | -5.6 |
| 0.39 | 3.20412809 | 3.20411515 | -4.0 |
| 0.47 | 3.22858816 | 3.22857394 | -4.4 |
| 0.56 | 3.25505824 | 3.25507156 | +4.1 |
| 0.70 | 3.28548350 | 3.28545987 | -7.2 |

At 0.47 VDD the same deck gave -10.7 ppm at ss_hot (band 3) and -20.1 ppm at ff_cold (band 9), using the bands of the earlier recorded runs. The band search itself was not run at those two corners.

## Cause

What settles in the first 14 ns is the start-up itself. The varactors lift vctrl as the tank starts, by some 30 mV at the peak near 2 ns, and the lift drains through the bench's 1 kOhm with a time constant near 3 ns (0.2 mV left at 14 ns at tt). The tail node and the tail gate stay within 0.5 mV from 6 ns on, and the off cells' nodes of the band bank wander by a few millivolts with no trend.

What remains after 14 ns is a slow creep of a few ppm every 10 ns. The divider's clock bias (`vclk` and the gates behind its coupling capacitors) moves by 1 to 7 mV over 60 ns, and so do the band bank's references (`midref`, and the on cells' nodes near `lowref`). It raises the frequency in all but one of the runs (0.56 VDD at tt) and is still going at 70 ns, so the 60 to 70 ns window is not a final value either.

We did not rerun the older design, so we cannot say which change removed the 0.14% rise.

## Options

- One run that waits out the start-up at one level and then steps vctrl through the others. A step does not restart the start-up, but it has to charge C1 (35 pF) through R1 and the bench's 1 kOhm. vctrl is then 1/23 of the step short of the source, and that error decays over 0.8 us. For the steps between levels (0.14 to 0.25 V) that is 6 to 11 mV, 0.03 to 0.05% of frequency. The step itself also drains through the 1 kOhm with about 3 ns, so a 0.25 V step needs some 20 ns to come within 0.1 mV. With a 10 ns window at each level the run would last about 144 ns against 120 ns for five short runs. This was worked out by hand and not simulated.
- An initial condition on the slow nodes. The start-up is over by 14 ns, and the creep after it is too small to be worth a corner-dependent initial state.
- Five shorter runs of the same deck. This is what we kept.

## Attempt, taken back

- Tuning runs of 24 ns, measured over 14 to 24 ns, with the band search and the varactor runs unchanged. The loop bench at tt then gave the same band, trim and preset, `locked` 1 and `power_mw` 23.590, but `model_error_pct` 1.68 against 1.62 (1.6215 with the 70 ns table, settling run and model step run by hand on the same characterisation). The 5 ppm moves of the table carry the varactor runs' level from 0.3753 to 0.3754 VDD and `cvar_pf` from 0.8645 to 0.8661, and the comparison is that sensitive. Since `model_error_pct` is judged, the bench is back at 70 ns and 60 to 70 ns.
- A 24 ns run takes 3866 time points against 11226, so the five runs took 19,330 against 56,130 at each corner. Up to 24 ns the two lengths step through the same time points, and the bench wrote the 14 to 24 ns column above into its tuning table to every digit.

## Kept

- The bench now checks that each band-search, tuning and varactor record reaches its stop time, since a run that ended early would otherwise still give a frequency or a capacitance over what it has.
