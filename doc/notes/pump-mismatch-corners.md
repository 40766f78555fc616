# Static phase mismatch at ss_hot

`static_phase_mismatch` holds the worst of 20 mismatch samples of the pump bench to 50 ps, and runs at tt alone. `make mismatch-corners` runs the same samples at ss_hot and ff_cold (see the mismatch runs at every corner).

## Failure

At 96e7053 the 20 samples at ss_hot gave 19.5 to 61.1 ps, worst in sample 20 at 1.2 V, over the row's 50 ps. The nominal run there gave 31.5 ps. With the idle buffer's offset cut (94843a1, see the note on the idle buffer's offset) the nominal fell to 26.1 ps and the worst sample to 56.0 ps, still in sample 20. The spread hardly moved (10.9 and 10.7 ps).

## Cause

A sample shifts the offset at all three control voltages by nearly the same amount. At 96e7053, sample 20 sat 24 to 30 ps above the nominal at each of 0.5, 0.85 and 1.2 V, and sample 5 21 to 23 ps below. So the random part is a fixed timing or charge offset, not a slope.

We reran the bench's zero-charge deck at 0.85 V, outside the bench, for three samples' draws (the samples' own headers and band and trim, ss_hot, 94843a1) with the mismatch of one block turned off at a time (`mismatch_factor` set to 0 inside that block's subcircuit):

| Sample | All blocks | Pump off | Detector off | Bias, filter, oscillator and divider off | None |
|---|---|---|---|---|---|
| 20 | 43.5 ps | 37.3 ps | 19.2 ps | 44.0 ps | 13.4 ps |
| 7 | 33.4 ps | 24.1 ps | 23.5 ps | 32.7 ps | 13.4 ps |
| 5 | −6.8 ps | −5.0 ps | 12.6 ps | −7.4 ps | 13.9 ps |

The detector's own mismatch moved these samples by +24.3, +9.9 and −19.4 ps, the pump's by +6.2, +9.4 and −1.8 ps, and the other blocks by under 1 ps. The detector is built of devices 0.42 to 4 um wide at L = 0.15, and a difference between the delays from `ref` to `up` and from `fb` to `dn` moves the lock point one for one (see the note on reference and feedback path mismatch, where six draws at tt already spread that delay from −4.1 to +5.2 ps).

## Fix

Not made yet. The next step is the detector: find the devices whose threshold moves the path delays most (a 10 mV shift of each in turn, times its sigma from the kit's mismatch model, as in the note on buffer matching for the quadrature row), and widen those on both paths alike, with the complement skew, reset pulse and path mismatch rows of the pump bench rerun at every corner. We did not split the pump's own share further: a first attempt to turn off the mismatch of single device groups inside the pump turned it off everywhere, and its figures were dropped.
