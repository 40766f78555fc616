# Counting the pump's charge and the ripple

## Charge weighted by nominal capacitors

The zero-charge search took the charge per cycle as 35 pF times the C1 node plus 0.7 pF times vctrl, sampled between pulses. That misses two things. The varactors of the oscillator add 0.7 to 0.9 pF on vctrl, which still holds much of each cycle's charge 7.5 ns after the pulse (R1 with C2 and the varactors is about 33 ns). And at ss_hot and ff_cold the capacitors sit at their corner, 12% above and 11% below nominal, so the same voltage step meant a different charge. The zero stayed in place, but the slope, and with it the detector-pump gain g, moved with the capacitor corner. This is most of the spread of 1.12 to 1.29 first reported for g.

The deck now passes the pump's output through a 0 V source and integrates its current. The charge is then counted where it leaves the pump, whatever loads vctrl. With it g is 1.19 to 1.27 over the three corners (table in the pump design note).

ngspice's `meas tran ... integ i(Vcharge)` returned values near 1e-17 C that did not change with the offset, while `let q = integ(i(Vcharge))` with `meas ... find` gave the expected 1.7 to 3.8 fC a cycle. The deck uses the second form.

## Ripple read from coarse steps

The pump deck now lets the time step grow to 1 ns between edges, which cut its time points from 12,800 to 2,800 for the same zero (within 0.25 ps). The spur measurement then read 4.4 mV of 100 MHz ripple where the record held about 0.12 mV. Its single-bin DFT summed v cos and v sin trapezoidally on the simulator's own points, and on uneven steps of up to 1 ns that sum does not cancel the 0.85 V level over whole periods. At 100 ps steps the same error had added about 20% to the ripple before.

`samdip-measure spur` now takes the window's mean out before the DFT. The two step sizes then give 0.120 and 0.121 mV at tt, and a test with 0.1 mV on 0.85 V at 1 ns steps holds it within 2%.
