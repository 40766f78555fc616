# Quadrature mismatch at ss_hot

`quad_spacing` holds the worst of 20 mismatch samples of the divq bench to 5 ps and runs at tt alone, where the worst sample was 3.50 ps in the clean-clone run at fd9651a. `make mismatch-corners` runs the same samples at ss_hot and ff_cold (see the mismatch runs at every corner).

## Failure

At 94843a1 (divq bench, extracted divider, the other blocks as schematics) the 20 samples at ss_hot gave 0.60 to 5.89 ps, worst in sample 14, and samples 14 and 19 (5.55 ps) were over 5 ps. At ff_cold the worst was 3.02 ps. The pump change of that commit does not reach this bench, so the run stands for 96e7053 as well.

## Cause

The worst samples err on the falling edges: sample 14 by 5.66 ps falling against 0.42 ps rising, sample 19 by 5.43 against −2.23 ps, and sample 18 by −4.58 against −0.68 ps. At the divider outputs these three samples stay within 0.65 ps. Over the 20 samples the falling-edge error follows the difference between the Q and I duty by 4.7 ps a percent at ss_hot, near the 6.5 ps a percent that a pure duty error would give at 1.53 GHz, and its rms is 2.57 ps against 1.77 ps for the rising edges and 1.39 ps at the divider. At ff_cold the same rms values are 1.61, 1.27 and 0.88 ps.

So the buffers' duty mismatch sets the ss_hot worst. The first inverter of each buffer sits on the trip point of its replica, and a trip mismatch moves the crossing by that mismatch over the slope of the inverter's input. The buffers' gain at the clock falls from 5.9 at tt to 3.5 at ss_hot (the design review, DR19), so the slope falls and the same trip mismatch costs more duty (see the notes on buffer duty cycle and buffer matching).

## Fix

Not made yet. Two ways are open, each to be checked with the 20-sample runs at all three corners:

- more gain ahead of the first inverter at ss_hot, from a preamplifier tail that does not fall at ss_hot or larger loads, so the slope at the trip point holds;
- a smaller trip mismatch between each first inverter and its replica (larger devices in both, at the cost of load on the preamplifier).
