# Divider start state in the bench

## What we saw

- At ss_hot the 2.8 GHz range run printed divides_2p8 = 0. The divider started from its balanced operating point (ip = in, qp = qn) and the divide-by-two grew out of it so slowly that the differential output was still 10 mV peak after 16 ns.
- With the latches forced apart by `.ic`, the divider started at once, but the buffers then started with their coupling capacitors charged to a static input. In one mismatch sample the quadrature error read 6.2 ps from 12 to 24 ns and drifted to 4.5 ps by 80 ns, because the bias corners of the buffers are at 12 to 35 MHz.

## Cause

A balanced CML loop is a metastable state, and ngspice has no noise to leave it. The `.ic` fix decides the latches, but it holds the divider outputs at a DC level that the buffers then have to forget.

## Fix

Both decks start from the balanced operating point, so every coupling capacitor starts at the mean of the waveform that follows. A 200 uA, 100 ps current pulse into `ip` decides the latches, and in the oscillator deck a 1 mA pulse into `outp` starts the tank. The quadrature figures are taken from 16 to 28 ns. In the final design the quadrature error at tt moves by about 0.1 ps between the windows 16 to 23 ns and 23 to 30 ns.
