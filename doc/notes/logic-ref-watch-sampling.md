# Reference watchdog tripped with the reference running

## Cause

The watchdog sampled a toggle of the reference on the `fbclk` falling edge alone and set `ref_lost` after three samples in a row without a change. Away from lock, a BAND trial or the ACQ preset can leave `fbclk` within about 5·10⁻⁵ of the reference rate, and the falling edge then dwells on the toggle's edge for many cycles. Each sample resolves early or late at random. Because the toggle alternates, an early sample followed by a late one, or the reverse, reads as no change, so an alternating run of three tripped the watchdog with a good reference (the design review, DR23). Every such trip restarts the calibration and sets ref_stop.

## Fix

- A second synchroniser samples the toggle on the `fbclk` rising edge, and a feedback cycle is quiet only when neither synchroniser saw a change. The two edges are half a feedback period apart, so only one of them can sit on the toggle's edge at a time.
- The quiet count, the stop flag, the hold synchroniser and the arming stay on the falling edge. The falling synchroniser always reports the last change, so the latency is unchanged at 45 ns from the first missing rising edge in lock.
- The rising sampler's change flag reaches the falling-edge flops in half a feedback period (4.2 ns at 120 MHz).

## Bench

The watchdog now has an Icarus bench of its own, run by `make logic-watch` inside `make test`. The bench gives `ref_hold` through the sequencer's two-flop synchroniser and hold flop. Every `fbclk` edge moves by a random ±1 ps (fixed seed), so a sample on the toggle's edge resolves early or late at random. Each running case lasts 10⁵ reference cycles with the chosen edge starting on the toggle's edge, and ends with a stop that must trip, so a dead watchdog cannot pass. The stop cases hold the reference for 2 µs with the falling edge 5 ns (lock), 1 ns and 8 ns after the reference rising edge, and expect the trip at that offset plus 40 ns.

The figures come from `make logic-watch` at c59a797 (Icarus 13.0, RTL, no corner), which took 9.4 CPU-s. The old column is the same bench compiled against the watchdog of 8470ad0, from a copy outside the repository.

| Case | `fbclk` | Edge on the toggle's edge | Trips | Trips, old watchdog |
|---|---|---|---|---|
| falling_on_edge | 100 MHz | falling | 0 | 4986 |
| rising_on_edge | 100 MHz | rising | 0 | 0 |
| twice_falling | 200 MHz | falling | 0 | 0 |
| twice_rising | 200 MHz | rising | 0 | 0 |
| fast_band | 120 MHz | falling | 0 | 0 |
| slowest_band | 88.66 MHz (band 15 at the mid preset in the ss_hot parameters) | falling, drifting | 0 | 0 |
| floor_80 | 80 MHz | falling | 0 | 0 |

| Stop case | Trip after the first missing rising edge | `ref_lost` low after the reference returns |
|---|---|---|
| stop_lock | 45.001 ns | 45.000 ns |
| stop_early | 41.000 ns | 40.999 ns |
| stop_late | 48.001 ns | 48.000 ns |

The old watchdog gave the same stop figures. In every stop case `ref_lost` fell with the sequencer's hold already high, and stayed low for the following 2 µs.

The Verilated logic bench at tt (`build/bin/logic-bench tests/cases/model/tt.params` at c59a797, model) still gives `locked` and `pump_en` low by 48 ns in its ref_stop case, sampled once a period, and TRACK again 4.72 µs after the reference returns, with 0 failures in 19 cases.

## Checks of the bench

These were run by hand on scratch copies of the watchdog and are not kept. Each of the following failed the bench: a quiet limit of 2, a release that does not wait for the hold, no arming, the falling sampler alone (4986 trips), the rising sampler alone and an AND of the two samplers. A sweep of 22 rates from 80 to 200 MHz, with either edge starting on the toggle's edge, 2·10⁴ cycles each and ±1 ps or ±20 ps of edge jitter, gave no trip.
