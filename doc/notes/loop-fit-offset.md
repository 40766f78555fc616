# Fitted oscillator slower than the whole deck

## Failure

In the ten-cycle run of the loop bench (schematic, `signoff sim` at tt) the whole transistor deck ran 0.18% faster than the settling run's fitted oscillator at the same control voltage, and 0.10% and 0.24% at ss_hot and ff_cold. With the loop open the error drifted by -17.7 ps a reference cycle at tt, so the run started near lock rather than in it, and its correction was judged against that drift.

## Cause

We first suspected the divider's load, since the tuning runs left the buffers off `samdip_divq`. With the four `samdip_c2c` buffers, the divide-by-16, the dummy gates and the PHY buffers in place as `samdip_top` has them, band 6 at the mid preset moved by only +0.006% (3.1972 to 3.1974 GHz at tt). Two other effects made the offset.

- The tuning runs measured the frequency over 10 to 16 ns, before the oscillator had settled. After the tank starts, the band bank's cell nodes, which hang on 73 kOhm, and the tail node keep moving for some tens of nanoseconds. In a 120 ns run of band 6 at 0.48 VDD (tt) the frequency rose from 3.1997 GHz over 10 to 14 ns to 3.2043 GHz after 90 ns, 0.14%, with a time constant near 16 ns. The fit sat on the early frequencies.
- The ten-cycle run starts vctrl and C1 at the settled control voltage, but the varactors lift vctrl by about 50 mV as the tank starts, and the lift drains into C1 with about 35 ns. The pre-run fitted its feedback edges from 40 ns, while vctrl was still some 12 mV high on average.

## Fix

- The tuning runs last 70 ns and are measured over 60 to 70 ns. The band search keeps 10 to 16 ns, which costs less and moves every band alike.
- The tuning runs carry the divider's real load, as above.
- The ten-cycle run's pre-run lasts 160 ns and its edge fit starts at 100 ns, when about 3 mV of the lift is left. The release, the reference and the end move by 60 ns with it.

Loop bench at tt, schematic, before and after (the tuning runs also carried the varactors' capacitance into the fit after the change, see the note on it):

| Figure | Before | After |
|---|---|---|
| tuning run at 0.47 VDD, band 6 (GHz) | 3.1972 | 3.2014 |
| settled_vctrl_v | 0.8635 | 0.8365 |
| check_drift_ps | -17.71 | -1.46 |
| check_start_error_ps (planned 200) | 206.9 | 199.9 |
| check_pulled_ps | -67.9 | -127.0 |

At ss_hot the drift went from -10.3 to -1.16 ps a cycle and at ff_cold from -24.4 to -0.99 ps, with start errors of 200.3 and 199.2 ps. The before column of check_start_error_ps is the first compared error that `samdip-measure correct` printed, since the bench did not print the start error then.

## Later

The ten-cycle run now pauses at 70 ns and fits from 30 ns, with vctrl started below C1 by the varactors' lift, so little of it drains during the fit (see the note on the shorter pre-run for the ten-cycle run). With the present oscillator the 0.14% rise after start-up is no longer seen, and the tuning runs settle within about 8 ppm by 14 ns (see the note on the length of the tuning runs). They keep 70 ns, since shorter runs moved the model agreement.
