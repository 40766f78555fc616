# The far window flag

`far` must be low at the static offset (a few tens of ps) and high at a 1 ns error of either sign, with its threshold near 0.5 ns. It is UP XOR DN charging an RC, sampled on the rise of the rising detector's reset.

## Failures

- With a 4 µm resistor and minimum XOR devices the threshold was 0.6 to 0.75 ns at tt and above 0.75 ns at ss_hot (scratch sweep in 50 ps steps). At ss_hot the XOR started its ramp 60 to 100 ps after `up` crossed mid-rail, and the sampling stage did not trip at 0.84 V.
- The sampling flop is a single-phase flop clocked by the reset pulse, 210 to 380 ps wide over the corners. On every sample with `far` low, its output node dipped before the evaluation node had discharged, and `far` showed a 0.27 V spike at ss_hot.

## Fixes

- The XOR is now 1.26 µm pfets and 0.84 µm nfets, the first stage of the flop has a 1 µm nfet against two 0.84 µm pfets, and the resistor is 0.35 × 1.8 µm (12 kOhm with 20 fF).
- The flop's second stage got 1.26 µm nfets and its output stage 0.42 µm nfets, so the evaluation node falls before the output stage can pull down. The inverter that buffers `far` keeps the output static between samples.

## Result

The threshold is now about 0.43 ns at tt, 0.6 ns at ss_hot and 0.33 ns at ff_cold, the same for both signs. `benches/pfd_cases.sh` shows `far` low at ±50 ps and high at ±1 ns at all three corners and at the four crossings. At every sample with `far` low the internal node still dips to about 1.3 V, which the output inverter does not pass.
