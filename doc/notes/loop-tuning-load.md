# Band frequency without the filter on vctrl

## Failure

The first ten-cycle run of the loop bench at tt (schematic, `signoff sim`) started with vctrl at 0.818 V, the settling run's mean, and with the reference 100 ps early. The feedback ran slow. The error grew from 98 to 112 ps over the first cycles and had come back only to 92 ps after ten, so `samdip-measure correct` saw too small a correction and the corner read `locked = 0`.

## Cause

The band search and the tuning runs drove vctrl through 1 kOhm from a source and nothing else. In the loop, vctrl also carries the filter's C2 and C1, and the tank's second harmonic, which the varactors push onto vctrl, meets about 35 Ohm there. The ripple changes the varactors' mean capacitance. Band 6 at 0.846 V ran at 3.2046 GHz without the filter and at 3.1972 GHz with it, 0.23% apart, which is 23 ps of drift a reference cycle. The stand-in of the settling run was fitted to the wrong curve, so its settled vctrl was about 45 mV low for the transistor oscillator (0.818 V against 0.863 V once refitted).

A second effect added to it. When the tank starts, the varactors lift vctrl by about 45 mV above its initial value, and that charge drains into C1 over some 60 ns, while the first pre-run lasted 55 ns.

## Fix

- The oscillator runs of the loop bench carry `samdip_lf` on vctrl, with its preset switch open.
- The ten-cycle run's pre-run lasts 100 ns and the edge fit starts at 40 ns, after the lift has drained.
- The reference is placed 200 ps early, so the correction in ten cycles is about twice the drift that a 0.05% error of the fit would give.

The vco bench already had the filter's R1, C1 and C2 on vctrl, so its figures are unchanged.
