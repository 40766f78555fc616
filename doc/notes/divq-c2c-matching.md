# Buffer matching for the quadrature row

The quadrature row allows 5 ps between I and Q at `clk_i` and `clk_q`, worst of 20 mismatch samples. The divider alone stays under 2.3 ps, so most of the error comes from the difference between the I and Q buffers. Each buffer takes about 180 ps from its CML input to its CMOS output, so 1% of mismatch in the delay is already 1.8 ps.

## What we saw

- The first mismatch run of the divq bench (tt, 20 samples, sine drive) gave a worst quadrature error of 6.2 ps. With the oscillator and `samdip_bias` driving the bench the worst reached 10.1 ps (rising edges, sigma 3.2 ps).
- In a deck with 40 mismatched copies of one buffer on a common input, the delay sigma was 1.7 ps for rising and 1.0 ps for falling edges.

## Causes

We shifted the threshold of each device by 10 mV in turn and multiplied the delay change by that device's threshold sigma from the kit's mismatch model.

- The first inverter sees only about 0.5 V of overdrive, so its delay depends strongly on its own threshold and on the swing that drives it. It was the largest single term, 1.5 ps for an NMOS of W = 4, L = 0.15.
- Narrow NMOS devices match poorly in this kit. We measured a threshold sigma of 21.6 mV at W = 1, 10 mV at W = 2 and 2.6 mV for W = 8, L = 0.3.
- The preamplifier tail had only 0.17 V across it, so the pair's threshold mismatch moved the tail current through its drain voltage. In one sample the I and Q tails differed by 9%.
- The delay moves by about 0.3 ps for each percent of `ib`. The outputs of `samdip_bias` differ by 2.1% rms from one another, and the buffer's own mirror adds 1% rms.

## Fix

- The divider outputs are AC-coupled into the preamplifier, whose pair sits at 1.29 V instead of 1.5 V, so its 1.35 kOhm loads can swing 1.1 V and the tail keeps 0.34 V at tt.
- The first inverter and its replica use NMOS at W = 8, L = 0.3. The output takes the A side, where each rising output edge starts with that NMOS pulling `xa` down.
- The mirror runs at L = 2 (W = 4 into W = 160), for a 1% current error.

The 40-copy deck now gives 0.9 ps rising and 1.2 ps falling, and the divq mismatch run (tt, 20 samples, oscillator drive) a worst quadrature error of 3.98 ps. The buffer draws 1.5 mA with its load, against the 1.1 mA of the plan. None of the versions we tried at 1.1 to 1.4 mA came below 1.5 ps of delay sigma on both edges. A further gain would need matched `ib` outputs from `samdip_bias`, or a buffer whose delay does not depend on its tail current.
