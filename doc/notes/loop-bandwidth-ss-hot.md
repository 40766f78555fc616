# Tracking bandwidth at ss_hot

The model bench at ss_hot gives a tracking bandwidth of 1.32 MHz against the specification's 1.5 MHz (`signoff sim signoff/samdip.toml model --corner ss_hot`, schematic characterisation, model). tt and ff_cold give 2.48 and 2.44 MHz.

## Cause

At ss_hot the oscillator's tuning curve compresses above about 0.85 V. In band 4 the vco bench measures 3.137, 3.188 and 3.211 GHz at 0.5, 0.85 and 1.2 V, so Kvco is about 146 MHz/V below 0.85 V and 64 MHz/V above it. Band 4 reaches 3.2 GHz at 1.03 V, in the flat part. KCAL measures the secant between the low and high presets (0.667 and 0.957 V), 124 MHz/V, and sets trim 13 for it. The loop then runs with about half the loop gain that KCAL assumed.

Band 3 is almost as near 3.2 GHz at the mid preset (18 MHz above against 19 MHz below for band 4). With band 3 the lock point falls at 0.68 V, where Kvco is about 147 MHz/V, and the same trim gives 3.09 MHz, now over the upper limit. The band choice alone does not cure it, because the secant across both halves of the ladder matches neither end of a bent curve.

## Attempts

1. Pump current set for the nominal detector-pump gain (see the pump loop-gain note). Before it, tt gave 3.04 MHz and ss_hot 1.61 MHz, a spread of 1.89 in a window of 2. After it, tt is 2.48 MHz and ss_hot 1.32 MHz. The spread, not the centre, is the fault.

## Next

KCAL should measure Kvco where the loop will lock. BAND picks the band whose count at the mid preset is at or above the target and nearest it, so the lock point lies between the low and mid presets, and KCAL takes its counts at those two levels. The secant then spans 0.14 V next to the lock point, and the same rule goes into the model's calibration and the pump and loop benches' trim.
