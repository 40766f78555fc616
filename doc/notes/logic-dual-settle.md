# Locked rose while the phase still moved at any duty but 50%

## Cause

ACQ stayed in dual mode until `far` had been low for LOCKCFG × 4 (448) cycles, and only TRACK ran on the rising edge alone. In dual mode the rising-edge detector settles half the falling edge's offset from its own zero, so any duty error above about 0.2% left the dual-mode lock point more than 10 ps from where the rising edge finally holds the phase. `locked` then rose while the phase still had up to 0.3 ns to move at tt and 0.5 ns at ss_hot (the design review, DR21). The same wait on an unbroken run of quiet cycles, and a duty fallback that needed 256 cycles in a row with `far` high, let a `far` flickering on its threshold block ACQ until it timed out and recalibrated (DR22). ACQ also ended on the quiet count equalling LOCKCFG × 4, so a lower LOCKCFG written mid-count forced a timeout (DR24).

## Fix

Dual mode now serves the pull-in only. It ends after 8 cycles in a row with `far` low or at the end of a 128-cycle window whose feedback count is 256 ± 1 half cycles. The quiet count then starts again on the rising edge alone, so `locked` rises only after the phase has settled where it will stay. Forced dual mode recognises a duty offset by counting the cycles with `far` high in a second held window (at least 96 of 128), and a dual-mode timeout at a held count continues on the rising edge before the sequence recalibrates. The quiet count ends on `>=`. This replaces the run of 256 cycles with `far` high from the note on ACQ never ending away from 50% duty.

We chose the switch point by sweeping candidates through the logic at every model corner, duty 40 to 60% in 0.5% steps. A longer quiet run in dual mode only delays the switch. The window length sets the lock time at duties whose offset keeps `far` high, where the window is the only exit. The registers document, in its section on reference duty, has the candidates and the commands.

## Numbers

Worst `lock_time_us` over duty 40 to 60% (`samdip-model lock --params tests/cases/model/C.params --duty D`, model through the Verilated logic):

| Corner | Before (8470ad0) | After (5fafd59) | At 50% after |
|---|---|---|---|
| tt | 8.44 µs at 41.5% | 3.65 µs at 60% | 3.62 µs |
| ss_hot | 8.63 µs at 40% | 4.92 µs at 59.5% | 4.90 µs |
| ff_cold | 7.92 µs at 44% | 2.83 µs at 40% | 2.80 µs |

- The automatic lock now differs from the single-edge one by at most 0.08 µs at any duty at tt, ss_hot and ff_cold (0.14 µs on the made-up fast corner). At 50% it was 3.25 µs at tt before and is 3.62 µs now, since the phase settles on one detector instead of two.
- In the logic bench the phase moves by at most 4.3 ps after `locked` rises, at 50% and 45% duty at every corner (case locked_phase). The old sequence moved it by 278 ps at 45% at tt and ss_hot.
- `locked` itself rises 4.7 to 5.8 µs after the release, because the 448 quiet cycles now follow the pull-in.
