# False solution in the settling run at 100 ps steps

## Failure

The first settling runs used a largest step of 100 ps, since the fitted oscillator leaves no 3.2 GHz waveform. At tt this gave the same figures as 25 ps (mean -23.0 against -23.1 ps, wander 3.8 against 4.0 ps, same settling time). At ff_cold the loop never pulled in. From 220 ns on, `up` and `dn` were both high, the pump's currents cancelled, and the phase drifted until it slipped.

## Cause

A short stretch rerun with the detector's inner nodes saved showed `reset_fall` at -2.3 V from 220.24 ns, the instant a feedback edge arrived. With a 100 ps step the whole 50 ps edge of the stand-in's `fbclk` fell inside one step, and Newton settled on a solution that no circuit has. The falling-edge detector's reset then never fired, and `dn_fall_n` hung half-way. The same stretch at 6.25 ps ran correctly, with every reset pulse in place. The detector itself was not at fault.

## Fix

The settling run's largest step is 20 ps, so every feedback edge takes at least two steps. The ten-cycle run and the whole deck keep 6.25 ps.
