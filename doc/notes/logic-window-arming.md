# The window flag rose at the first lock

## What we saw

The design review (DR27) ran a cold start through the Verilated logic on `ss_hot.params` with every band moved by −63 MHz, so that band 4 sat 0.97 of a step above 3.2 GHz at the mid preset. The loop locked at 214 µs, and WINDOW.edge and the `window` pin rose within 1.9 µs of TRACK with vslow 0.45 V from its nearer end. A system that recalibrates on the pin picks the same band again and loops, with `locked` low for about 200 µs each time.

The new logic-bench cases reproduce it on the logic as it was (the bench of 0217455 on the RTL of 0431a33, loop model, parameter files from the schematic with the extracted divider).

- ss_hot, every band −62.5 MHz: band 4 at 0.981 of a step, first lock at 0.5620 V against vlow's 0.565 V, and WINDOW.edge 16 cycles into TRACK with vslow at its mid level.
- slow.params, the deepest band-edge shift (−7.0 MHz, band 7 at 0.964 of a step), thresholds at 0.333 and 0.611 of VDD: first lock at 0.5489 V against 0.5694 V, and WINDOW.edge 16 cycles into TRACK.

At −63 MHz the current `ss_hot.params` puts the first lock at 0.5651 V, 0.1 mV above vlow, so that shift no longer sets the old flag in the bench's start phase. The case keeps it and adds −62.5 MHz.

## Cause

The comparators watch vctrl, and the flag needed only 16 cycles of a level in TRACK. BAND keeps the nearest band at or above 3.2 GHz at the mid preset, so the first lock can lie up to one band step below mid. At ss_hot the deepest first lock over bands 4 to 8 is 0.557 to 0.573 V while vlow sets at 0.565 V. The slow path then moves vctrl to mid over milliseconds, but the flag had already risen, with vslow at its mid level and its whole range left.

## Fix

The flag is armed first and set second, in `samdip_window`.

- WINDOW.armed is set in TRACK once both comparator levels have been 0 for 16 cycles in a row, or 2^22 cycles (41.9 ms) after the preset last held vslow at mid.
- The preset clears the arming and its time, so every calibration starts unarmed. ACQ after a loss of lock runs without the preset and keeps vslow, and the arming with it.
- WINDOW.edge is set as before, a level held for 16 cycles in TRACK, but only while armed.

The first lock's offset can no longer set the flag, since vctrl must first have been inside the window, which it reaches only as the slow path takes the offset. Once armed, vctrl leaves the window only where vslow can no longer hold it at mid, which is the condition the system needs to hear about.

We weighed comparators on vslow near its ends against this. They would need two comparators in `samdip_slow` or `samdip_lf`, two more pins through `samdip_top` into the logic, model support and room in every deck that holds the filter. Their thresholds would also have to track the ends of vslow's useful range, which the slow varactor's turn-over sets (1.3 V at ss and 105 °C, in the note on the slow integrator's gain and time constant), across the corners. The logic already knows when the slow path starts from mid, because the preset holds it there, so the change stays in the RTL and the analog blocks and loop decks are unchanged.

One case remains where an armed flag rises with vslow in range: a drift fast enough to take vctrl past a threshold before the slow path follows. With the slow path's time constant of 1.2 to 2.7 ms (Kvco Ts / Ks at the first locks of the bench's settling runs) that needs about a band step of drift within a few milliseconds, far faster than the die's temperature moves. In the ramps of the measured drift pairs, over five slow time constants each way, vctrl stays within 0.67 to 0.93 V.

## The time limit

A vctrl that never comes inside after a calibration, for example after a fast drift during the first milliseconds or a slow path that saturates before it has taken the offset, would leave the flag unarmed while the loop runs towards the end of its window. The time limit arms it. While vslow is off its rails in TRACK, a vctrl beyond a threshold drives the integrator at least at (mid preset less threshold) / Ts, and vslow starts from its mid level, so it must reach its rail within (distance from mid to that rail) × Ts / (mid preset less threshold).

| File | Ts | Towards the low rail | Towards the high rail |
|---|---|---|---|
| tt | 3.48 ms | 8.4 ms | 5.3 ms |
| ss_hot | 4.04 ms | 9.3 ms | 7.4 ms |
| ff_cold | 2.65 ms | 6.6 ms | 3.4 ms |
| ss, cold end | 4.89 ms | 11.4 ms | 8.9 ms |
| ss, hot end | 3.89 ms | 9.5 ms | 5.2 ms |

The figures come from the keys of the committed parameter files (schematic characterisation with the extracted divider), with the thresholds at the comparators' nominal set points and the slow path's rails at 0.3 and 1.3 V. Two effects lengthen them, and we take each at its worst.

- A comparator that has set clears only further inside. In the mismatch run at ss_hot vlow's highest clear point is 0.5959 V, 31 mV inside the nominal set point, which takes the ss cold end to 13.0 ms. That run is at 105 °C, and we take its spread for the cold end as well.
- The integrator slews below its linear rate at large inputs, 59.4 against 74 V/s at 0.3 V from mid at ss_hot (vco bench), and we take the same ratio of 0.8 at the threshold, which gives 16.3 ms.

The limit of 2^22 cycles (41.9 ms) keeps a factor of 2.6 over 16.3 ms. 2^21 cycles (21.0 ms) would have kept 1.3. The cost of the longer limit is the wait for a warning in a case that should not occur, and the longer runs of the two made-up checks that use it (below).

## Checks

The register document (Control window, Checks) lists the logic-bench cases and their results at c5594a8. On the logic as it was, the same bench fails 34 checks, among them WINDOW.edge on `window_band_edge_slow` and `window_first_lock_ss_hot_deeper` (above). The fault `ctrl_trim_rounding` still applies and still fails the bench, with 12 failures (`signoff sim signoff/samdip.toml logic` on a patched copy of c5594a8).

The narrow drift pair of `make logic-drift-planted` puts vlow's threshold above the settled vctrl, so vctrl never comes inside and the flag is armed by the time limit alone. The bench therefore starts the ramps of a pair whose integrator reference lies beyond a threshold once the limit has passed (42.0 ms after TRACK), and the planted pin is still caught. The model's own test of `run_drift_ramp` on that pair (`make test-model`) expects the pin before the ramp after the default 40 µs in TRACK, so it fails with the new logic. With a settling of 42.1 ms in that test it passes, which we ran on a copy (484 passed).

The flow bench meets its rows on the new RTL (`FLOW_CORES=2 signoff sim signoff/samdip.toml flow --out build/flow_check` at c5594a8): no route violation, setup slack 0.329 ns at the slow corner (on the sequencer's timer to its count, not in the window logic) and hold slack 0.110 ns at the fast corner. Synthesis grows from 2255 to 2393 cells (`make logic-synth`).

## Bench cost

Measured on the 8-core AMD EPYC host with two runs side by side on two of its cores and a load average of about 6.

| Run | Before (0431a33) | After (c5594a8) |
|---|---|---|
| `make logic-test`, bench prebuilt, user and system CPU | 109.1 s | 120.5 s |
| `signoff sim signoff/samdip.toml logic`, run_cpu_s with the build | 135.8 s | 148.7 s |
| `make logic-drift-planted` | 1.0 s | 15.5 s |
| `make test-model` binary, the copy with the longer settling for the narrow pair | 3.7 s | 20.2 s |

The new window cases take about 7 s of the bench, most of it in the five settling runs of 1.6 to 3.8 ms of TRACK. CI runs the logic bench three times (`make test`, its sign-off row and the fault), so the change adds about 35 s there, and about 30 s more for the planted pair and the model test.
