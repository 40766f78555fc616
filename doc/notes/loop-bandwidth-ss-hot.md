# Tracking bandwidth at ss_hot

The model bench at ss_hot gave a tracking bandwidth of 1.32 MHz against the specification's 1.5 MHz (`signoff sim signoff/samdip.toml model --corner ss_hot`, schematic characterisation, model). tt and ff_cold gave 2.48 and 2.44 MHz.

## Cause

At ss_hot the oscillator's tuning curve compresses above about 0.85 V. In band 4 the vco bench measures 3.137, 3.188 and 3.211 GHz at 0.5, 0.85 and 1.2 V, so Kvco is about 146 MHz/V below 0.85 V and 64 MHz/V above it. Band 4 reaches 3.2 GHz at 1.03 V, in the flat part. KCAL measured the secant between the low and high presets (0.667 and 0.957 V), 124 MHz/V, and set trim 13 for it. The loop then ran with about half the loop gain that KCAL assumed.

Band 3 is almost as near 3.2 GHz at the mid preset (18 MHz above against 19 MHz below for band 4). With band 3 the lock point falls at 0.68 V, where Kvco is about 147 MHz/V, and the same trim gives 3.09 MHz, now over the upper limit. The band choice alone does not cure it, because the secant across both halves of the ladder matches neither end of a bent curve.

The curve bends the other way at ff_cold: the pump bench's runs of band 9 give 155 MHz/V near the low preset and 176 MHz/V above the mid one.

## Attempts

1. Pump current set for the nominal detector-pump gain (see the pump loop-gain note). Before it, tt gave 3.04 MHz and ss_hot 1.61 MHz, a spread of 1.89 in a window of 2. After it, tt is 2.48 MHz and ss_hot 1.32 MHz. The spread, not the centre, is the fault.
2. KCAL measures Kvco where the loop locks. BAND keeps the band nearest 3.2 GHz among those at or above it at the mid preset, so the lock point lies below the mid preset, at most about one band step lower, and KCAL counts at the low and the mid preset, over 8192 cycles each so that the halved voltage step keeps its count resolution (D0 = 110.6 half cycles). The model's calibration, the pump bench's and the loop bench's trim and band rules, and the logic bench's K ratio follow the same rule. The model also takes the operating band's curve from the pump bench's runs of that band (the presets, and pairs 30 mV about the predicted lock point and 50 mV about the detector's search point) instead of the vco bench's three points 0.35 V apart, whose kink at 0.85 V sits where every corner locks.

   Model bench, schematic characterisation (`signoff sim signoff/samdip.toml model --corner C`, one run each): tt band 6, trim 6, 2.27 MHz, 0.94 dB; ss_hot band 3, trim 10, lock at 0.665 V with Kvco 154.6 MHz/V against 141.9 MHz/V between the presets, 2.69 MHz, 0.70 dB; ff_cold band 9, trim 6, 2.34 MHz, 1.15 dB. The row is met at all three corners.

## Left

At ss_hot the lock point falls just below the low preset, where the curve is 9% steeper than the secant KCAL measures, so the bandwidth sits 0.31 MHz under the upper limit. The plan's KCAL time of 84 us is now 169 us; no row of the specification limits the start-up time.
