# Bias start-up was slow

## What we saw

In the first version the kick device ran from the PMOS gate node `vp` to the NMOS gate node `vn`. The core started at every corner, but it reached 90% of its final current only 0.5 to 0.7 µs after the supply settled, and the same after `pd` fell (start-up deck, 100 ns ramp, tt, ss_hot and ff_cold).

## Cause

The kick current flowed from `vp` into `vn` and through M1, which held `vn` near 0.66 V and limited the current to a few microamps. That current had to pull about 1.3 pF of mirror gates on `vp` (a gate-area estimate) down by about 0.9 V. At tt this took about 300 ns before the PMOS devices conducted, and the core then needed another 300 ns to settle.

## Fix

- The kick device now pulls `vp` straight to vss.
- We made it long (W/L = 0.42/4) so the restart overshoot stays small. At L = 1 the outputs peaked at 90 µA at ff_cold. At L = 4 the peak is 37.7 µA at ff_cold and under 25 µA at the other corners.
- The start-up now takes 121 to 288 ns after a 100 ns ramp, and 29 to 192 ns after `pd` falls.
