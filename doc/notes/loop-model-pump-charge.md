# Model against the settling run: pump charge of long pulses

The loop bench compares the model's step with the settling run (detector, pump, filter and bias on transistors, the oscillator and dividers fitted). The model runs with the settling run's band, trim, preset level, five-point tuning curve and varactor capacitance, so the two differ only in the detector and pump.

## Failure

The first comparison at tt (`signoff sim signoff/samdip.toml loop --corner tt`, schematic, band 6, trim 7, mid preset) gave `model_error_pct` = 14.4, with 8.3% on the phase step and 14.4% on the frequency step. The row was met, but the model was plainly too fast. Cycle by cycle:

- Start. Both runs compare their first edge 1.0 ns early (1019.9 ps against 1022.5 ps about their settled means), and both start from 0.846 V.
- Phase step. The model pulled in faster from the second cycle on, by 14% a cycle at first, and ran up to 85 ps ahead at 0.31 µs.
- Frequency step. The model peaked at −167 ps against −184 ps and stayed up to 26 ps short.
- Settling and static offset. Both settled at −22.9 and −22.4 ps over 1.8 to 2.0 µs, with the same wander, and the tail after 0.6 µs matched within 2 ps.

A constant pump gain between 1.03 and 1.05 instead of the measured 1.196 brought both parts under 2%. So the model's charge per pulse was about 15% high for the pulses of these responses (150 ps to 1 ns), while the small-signal gain near lock was right.

## Cause

The pump bench takes g from the slope of the net charge per cycle at the zero-charge offset. A sweep of the detector, pump and filter at tt (trim 7, 0.85 V, feedback offsets from −1 to +1 ns) shows that this slope holds only within about 60 ps of the zero. It is 1.13 to 1.33·Ip there, and 0.96 to 1.01·Ip beyond 150 ps. The model applied g to the whole pulse, so a long pulse carried g times its charge.

## Fix

g now holds over the first `pump_gain_width_s` of each UP XOR DN interval and while both are on, and Ip alone flows for the rest. The model bench's characterisation measures the width with the feedback 200 ps early and late. At tt the extra charge is 0.99 fC and the width 64.9 ps. The near-lock gain, and with it the bandwidth rows, are unchanged (2.48 MHz at tt either way).

On the same tt settling record, the model with that width gives `model_error_pct` = 1.51 (phase step 0.96%, frequency step 1.51%), and the settled mean is −22.6 ps. On the parameters of that run's characterisation, the model's lock figures move little: `lock_time_us` from 3.235 to 3.215, `lock_time_single_us` from 3.605 to 3.555 and `dual_speedup_pct` from 10.3 to 9.6, with `bw_mhz` 2.48 and `peaking_db` 0.89 as before.

At ss_hot (`signoff sim signoff/samdip.toml loop --corner ss_hot`, schematic, band 4, trim 12, high preset) the characterisation gives g = 1.268, an extra charge of 1.84 fC and a width of 78.8 ps, and the bench prints `model_error_pct` = 4.89 (phase step 4.89%, frequency step 2.76%). With g over the whole pulse, the same records give 18.97 (15.4% and 19.0%), just inside the limit.

What is left at ss_hot is on the phase step, where the model runs up to 49 ps ahead around 0.38 µs. vctrl then reaches 1.28 V at 1.71 V, and the UP current, which the model holds at its value near 0.85 V, loses headroom there. The settled means also differ, −31.6 ps in the model against −22.7 ps, which the comparison takes out.
