# Pump trim at the start of the loop run

## Failure

The first loop bench started every corner at trim 8. At ss_hot the loop gain K = Ip·R1·Kvco/N is about 0.78 of its value at tt, because the supply is 5% lower and the oscillator's gain between the presets is 123 MHz/V there. The loop then settled slowly from its 1 ns start and a band 0.4% below 3.2 GHz. In the clean-clone sign-off run it was still settling in the judging window (1.8 to 2.0 us), with a mean of 96.5 ps and a wander of 9.0 ps against limits of 100 ps and 10 ps.

## Cause

The bench left out the calibration step that the start-up sequence performs before acquisition. KCAL measures the oscillator between the low and the high preset and sets the trim so that K returns to its nominal value. The loop bench skipped it, so every corner ran with its own uncorrected gain.

## Fix

After the band search the bench runs the chosen band at 0.39 and 0.56 of VDD, takes Kvco from the two frequencies, and sets the trim to 8 + ln(150 MHz/V × 1.8 V / (Kvco × VDD)) / ln(1.065), rounded and held within 0 to 15. The count difference of KCAL scales with VDD times Kvco in the same way, because the pump current is a V/R current. The bench prints `kcal_kvco_mhz_per_v` and `trim_used`.

Results of the loop bench, whole transistor deck, schematic (`signoff sim` at each corner):

| Corner | Kvco between presets (MHz/V) | trim_used | mean_ps | wander_ps | locked |
|---|---|---|---|---|---|
| tt | 165.5 | 6 | −25.5 | 3.3 | 1 |
| ss_hot | 123.4 | 12 | 69.4 | 7.7 | 1 |
| ff_cold | 170.2 | 5 | −27.5 | 3.0 | 1 |

At ss_hot the mean is still mostly the tail of the start, because the band search leaves a 0.4% frequency error there. The margin is now 31 ps on the mean and 2.3 ps on the wander.
