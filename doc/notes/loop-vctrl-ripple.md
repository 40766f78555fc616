# Second harmonic of the tank on vctrl

The varactor cells of `samdip_vco` have their gates on the tank and their sources, drains and n-well on vctrl. Their capacitance follows the tank swing, so each half cycle they push charge into vctrl, and the two sides add at twice the oscillator frequency.

## What we saw

In the transistor loop at tt (loop bench under signoff, schematic) vctrl carries a 6.4 GHz ripple of 113 mV peak to peak, from 0.779 to 0.893 V around a mean of 0.837 V in lock. The same ripple is there while the preset holds vctrl, where its mean sits 4.6 mV above the ladder's nominal 0.846 V. C2 (0.7 pF) is the only low impedance the ripple meets, about 35 ohm at 6.4 GHz.

The loop locks with it. The reference spur is untouched, because the ripple lies at 6.4 GHz and not at 100 MHz.

## What we changed

Our plot of the lock run first sampled vctrl every nanosecond, which folded the ripple into a 100 mV band. The bench now writes vctrl averaged over 1 ns bins for the plot. The full waveform stays in the run's record.

The pump's output stage and its unity-gain buffer saw this ripple at their output node in the loop, while the pump bench drives vctrl without it.

## Fix

The varactor wells now sit on an internal node `tune` of `samdip_vco`, behind 1.23 kOhm of res_high_po from the `vctrl` port. The charge stays on `tune`, held by the varactors' own capacitance, and the pole of the two lies near 165 MHz at tt, well above the loop's 10.5 MHz ripple pole. The capacitance the loop sees on vctrl is unchanged. The vco bench measures the ripple at the port with R1, C1 and C2 attached, at the band nearest 3.2 GHz and 0.85 V.

| Oscillator | tt | ss_hot | ff_cold |
|---|---|---|---|
| series resistor, `vctrl_ripple_mv` (mV) | 7.40 | 6.84 | 5.62 |

The old oscillator gave 122 mV in the same deck at tt (band 6, one run outside sign-off). Both are schematic runs of the vco bench deck with the divider load. The loop bench has not been rerun with the new oscillator, so the 113 mV above still stands for the old one.
