# Lock time with a fast slow path

## Failure

With the slow path of the made-up drift files (Ks = 150 MHz/V, Ts = 5 µs, 500 reference periods), the lock cases on `drift_cold.params` take 9.125 µs in the automatic mode and 8.405 µs on the rising edge alone, against 3.985 and 3.715 µs with the slow path's keys taken out (`samdip-model lock`, model, at ec6e55a). The row allows 5 µs.

## Cause

The band's 3.2 GHz point lies 0.082 V below the mid preset, and the integrator moves vslow until vctrl sits at the mid preset, with a time constant of Ts·Kvco/Ks, 4.7 µs here. The oscillator's frequency then ramps at Ks·(vctrl − V_pmid)/Ts, 2.5 THz/s at the start, and a type-II loop follows a frequency ramp with a phase offset of (df/dt)/(f·ωn²). With ωn² = K/(R1·C1) = 1.58e13/s² that is 49 ps, which decays with the slow path's own time constant and keeps the phase outside the 10 ps lock band for about 7 µs after the pull-in.

## Fix

Not made here, since Ts belongs to the circuit. The offset falls as 1/Ts. The same cases with only `slow_time_s` changed in a scratch copy of `drift_cold.params` give:

| `slow_time_s` | `lock_time_us` | `lock_time_single_us` |
|---|---|---|
| 5 µs | 9.125 | 8.405 |
| 25 µs | 4.185 | 3.935 |
| 50 µs | 4.045 | 3.775 |
| 100 µs | 4.005 | 3.725 |

A lock point one band step (up to 0.3 V) from the mid preset needs Ts of about 90 µs, 9,000 reference periods, for an offset under 10 ps at this loop gain. A slower path lags a temperature ramp by Ts·ΔV_slow/T_ramp, 30 mV at 100 µs on the drift files' 1 ms ramp, which the ramp case tolerates. Holding vslow until TRACK would not help, since the phase would then move by the same offset after `locked` rises.
