# samdip_ctrl registers

The control logic runs on the 100 MHz reference. A write is taken on the rising edge of `clk` while `reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register is 8 bits wide. Reserved bits read 0, and unmapped addresses (8 to 15) read 0.

## Register map

| Address | Register | Field | Bits | Reset | Access | Side effects | Bad writes |
|---|---|---|---|---|---|---|---|
| 0 | CTRL | enable | 0 | 0 | RW | 0 returns to OFF and clears the calibration, and 1 leaves OFF for BIAS | |
| 0 | CTRL | restart | 1 | 0 | W, reads 0 | clean start one cycle after the write: BIAS when enable is 1, else OFF | |
| 0 | CTRL | mode | 3:2 | 0 | RW | 0 auto, 1 dual only, 2 single only, applied at once | 3 is refused: nothing in CTRL changes and STATUS.refused is set |
| 0 | CTRL | band override | 4 | 0 | RW | `band` follows BAND at once, and BAND is skipped | |
| 0 | CTRL | trim override | 5 | 0 | RW | `trim` follows TRIM at once, and KCAL is skipped | |
| 0 | CTRL | reserved | 7:6 | 0 | RO | | ignored |
| 1 | BAND | band | 3:0 | 8 | RW | writes set the override code, and reads return the `band` output in use | a value above 15 is refused and flagged |
| 2 | TRIM | trim | 3:0 | 8 | RW | writes set the override code, and reads return the `trim` output in use | a value above 15 is refused and flagged |
| 3 | STATUS | locked | 0 | 0 | RO | | ignored |
| 3 | STATUS | lol | 1 | 0 | W1C | set on every loss of lock, sticky, drives `lol` | |
| 3 | STATUS | cal_fail | 2 | 0 | RO | cleared by restart, reset or enable 0 | ignored |
| 3 | STATUS | timeout | 3 | 0 | W1C | set on every ACQ timeout | |
| 3 | STATUS | refused | 4 | 0 | W1C | set by a refused write | |
| 3 | STATUS | state | 7:5 | 0 | RO | 0 OFF, 1 BIAS, 2 BAND, 3 KCAL, 4 ACQ, 5 TRACK, 6 FAIL | ignored |
| 4 | KCAL | difference | 7:0 | 0 | RO | count difference D of the last KCAL, in feedback half cycles, held within 0 to 255 | ignored, not flagged |
| 5 | LOCKCFG | quiet | 7:0 | 112 | RW | ACQ ends once `far` has been low for 4 × quiet consecutive cycles on the rising edge (448 at reset), and a value written below the count so far ends it at the next cycle | 0 is refused and flagged |
| 6 | CLOCKS | ref_stop | 0 | 0 | W1C | set when the watchdog finds the reference stopped, and read as 1 for as long as it stays stopped | |
| 6 | CLOCKS | fb_stop | 1 | 0 | W1C | set when `fbclk` stops outside OFF, BIAS and FAIL, which parks the loop in FAIL | |
| 6 | CLOCKS | ref_lost | 2 | 0 | RO | the watchdog's flop, 1 while the reference is missing | ignored |
| 6 | CLOCKS | single fallback | 3 | 0 | RO | ACQ has left forced dual mode for a duty offset, or has continued on the rising edge after a dual-mode timeout; cleared by restart, enable 0 or a new calibration | ignored |
| 6 | CLOCKS | reserved | 7:4 | 0 | RO | | ignored |
| 7 | WINDOW | low | 0 | 0 | RO | `vctrl_low` through its synchroniser, live | ignored |
| 7 | WINDOW | high | 1 | 0 | RO | `vctrl_high` through its synchroniser, live | ignored |
| 7 | WINDOW | edge | 2 | 0 | W1C | set in TRACK, once armed, when low or high has been 1 for 16 cycles in a row, sticky, drives `window` | |
| 7 | WINDOW | armed | 3 | 0 | RO | set in TRACK once low and high have both been 0 for 16 cycles in a row, or 2^22 cycles after the preset last held vslow at mid, and cleared while the preset is on | ignored |
| 7 | WINDOW | reserved | 7:4 | 0 | RO | | ignored |
| 8 to 15 | | | | 0 | | | ignored, not flagged |

A refused write changes nothing but STATUS.refused. An event and its write-one-to-clear in the same cycle leave the flag set. A restart clears lol, timeout, refused, ref_stop, fb_stop and the window edge, the calibration results and KCAL (and the window's arming, through the preset that follows), and keeps CTRL, the override codes and LOCKCFG. An override or mode written while the sequence runs reaches the outputs at once, and the sequence reads the overrides when it leaves BIAS or BAND and when ACQ times out.

## Sequence

| State | Outputs | Leaves when | Cycles |
|---|---|---|---|
| OFF | `pd` 1, `preset` 1 at mid, band 8, trim 8 | enable 1 | |
| BIAS | `pd` 0, `fast` 1, `preset` 1 at mid, `pump_en` 0, band 8 | 200 cycles | 200 |
| BAND | `preset` 1 at mid, band under trial | five measurements, and a recount when a count is ambiguous | 1530, or 3628 with the recount |
| KCAL | `preset` 1 at low, then at mid | two measurements | 16896 |
| ACQ | `preset` 1 at the nearest level for 128 cycles, then `preset` 0, `pump_en` 1, `dual` 1 for the pull-in, then `dual` 0 | 4 × LOCKCFG quiet cycles on the rising edge (448 at reset), or a timeout 2000 cycles after entry | 584 and up |
| TRACK | `dual` 0, `pump_en` 1, `locked` 1 | loss of lock | |
| FAIL | `preset` 1 at mid, `pump_en` 0, `dual` 0, `cal_fail` 1 | restart, enable 0 or reset | |

FAIL is entered for a calibration that cannot succeed and for a stopped `fbclk`. CLOCKS.fb_stop tells the two apart.

Both edges of `fbclk` are counted, so a count over N reference cycles is 2N at lock and is quantised to half a feedback cycle. Each measurement settles for a fixed time and then counts. The count is then held for 2 cycles while its error is registered, and the decision is taken at the end of those 2 cycles, so that the arithmetic fits a reference cycle at the slow corner. BAND settles for 48 cycles and counts for 256 (2048 for its recount), and KCAL settles for 254 and counts for 8192. Each settling time gave up the 2 cycles of the decision (it was 50 and 256 cycles), so every measurement keeps its length and BAND and KCAL keep the cycle counts in the table. The band and the ladder level change on the cycle of the decision.

BAND is a successive approximation from band 8. A bit is kept when the count is above 512 (too fast, so a slower band is needed). After the fourth step the untried neighbour of the last trial is measured, so the trials hold the two bands either side of 3.2 GHz. When band 15 is still too fast at the fourth step, the search stops there. Of the bands tried whose count is at or above 512, the one nearest 512 is kept, so the loop locks below the mid preset, between it and about one band step lower, where KCAL measures. Only when no band reaches 512 is the nearest kept. When the nearest count of all misses 512 by more than 5 half cycles (31.25 MHz, about one band step), the sequence goes to FAIL.

A count over 256 cycles is the true number of half cycles rounded up or down. A count of exactly 512 can therefore come from a band up to one half cycle (6.25 MHz, about 0.2 of a band step) below 3.2 GHz, and a miss of exactly 5 can lie either side of the FAIL threshold. Every other count is on the side it reads. In these two cases BAND settles again on the band it would keep and recounts it for 2048 cycles against a target of 4096, where one half cycle is 0.78 MHz.

- After a count of 512, the band is kept when the recount is at or above 4096. Otherwise the next faster band (one code lower), which the search measured above 512, is kept, and KCAL's two counts choose the ACQ preset level.
- After a miss of 5, the sequence goes to FAIL when the recount misses 4096 by more than 40.

With the recount BAND lasts 3628 cycles (36.3 µs) instead of 1530 (15.3 µs), or 3322 instead of 1224 when the search stopped at band 15.

Provided the oscillator settles within the 48 cycles before each count, BAND guarantees the following at the mid preset:

- The kept band is the nearest one that reaches 3.2 GHz, except that the next slower band can be kept in its place when that band lies less than 0.78 MHz below 3.2 GHz. This margin is under 0.032 of a band step in the five parameter files, whose smallest step is 24.8 MHz (ff_cold).
- When no band reaches 3.2 GHz, band 0 is kept.
- The sequence never goes to FAIL while the nearest band misses 3.2 GHz by 31.25 MHz or less, and always does when it misses by 32.03 MHz or more.

The model's band choice (`pick_band`) is the nearest band at or above 3.2 GHz, which is the same choice outside the 0.78 MHz margin.

The logic bench checks this on each parameter file with every band moved across one band step in 48 shifts, each with its own start phase (case band_edge). It also moves band 15 and band 0 to miss 3.2 GHz by 28 to 35 MHz in steps of 0.5 MHz (case fail_threshold), and moves every band so that band 15 stays above, or band 0 below, 3.2 GHz by 20 MHz across the whole control window (cases cal_fail_all_fast and cal_fail_all_slow, which must end in FAIL without KCAL). The figures below come from the model through the Verilated logic (`make test-logic` at 5ce94ca, parameter files from the schematic with the extracted divider).

| Parameter file | Step at mid | Recounts in 48 shifts | Next slower band kept | Lowest kept band at mid |
|---|---|---|---|---|
| tt | 33.3 MHz (band 5) | 11 | 1 | −0.52 MHz (−0.016 step) |
| ss_hot | 37.0 MHz (band 3) | 8 | 0 | +0.21 MHz (+0.006 step) |
| ff_cold | 28.9 MHz (band 8) | 11 | 2 | −0.64 MHz (−0.023 step) |
| slow | 28.0 MHz (band 8) | 14 | 1 | −0.42 MHz (−0.015 step) |
| fast | 36.0 MHz (band 7) | 12 | 1 | −0.25 MHz (−0.007 step) |

On tt, 7 of the 15 misses from 28 to 35 MHz end in FAIL in each direction. The cold start at tt recounts band 6 and keeps band 5, 0.86 of a step above 3.2 GHz.

KCAL takes D as the mid count less the low count, so Kvco is measured over the 0.08 VDD next to the lock point rather than across the whole ladder, which a bent tuning curve would misstate. The trim is 8 + round(ln(D0/D)/ln(1.065)), with D0 = 110.592 half cycles, the difference over 8192 cycles at Kvco 150 MHz/V and 1.8 V. The logic implements the rounding as a table of thresholds. D at or below 73 gives trim 15, and D above 177 gives trim 0. D below 67 or above 194 cannot be brought within ±6% by any trim, so the sequence goes to FAIL.

ACQ presets the ladder level (mid from BAND, low or mid from KCAL) whose count was nearest the target, scaled to one 256-cycle window; the high level of the ladder is not used by the sequence. When overrides skip both searches, the level is mid. ACQ entered from TRACK keeps the pump running and skips the preset, since the loop is close to lock there. The pull-in, the quiet count and the timeout are described under Acquisition.

In TRACK, a count over 256 cycles that misses 512 by 4 half cycles or more, or `far` high for 4 cycles in a row, sets `lol` and returns to ACQ. A TRACK count is judged 2 cycles after it ends, as in BAND, and the next one starts after the decision, so a count starts every 258 cycles. `far` and both Gray counts pass through two-flop synchronisers, and the edges of each reference cycle are registered once more before they are counted.

FAIL parks the loop with the oscillator running in the band found, its control voltage tied to the mid preset and the detector held in reset. The clock stays near its target frequency, and `locked` stays 0.

STATUS has no free bit, so the clock flags go in a register of their own. Moving an existing STATUS bit would change the meaning of a bit that software already reads. The ref_stop bit reads the watchdog's flop as well as the sticky flop, since the sticky flop runs on the reference and cannot be set until the reference returns, while `reg_rdata` is read without a clock.

## Acquisition

After its preset, ACQ releases the pump on a reference falling edge and runs in two steps.

- Pull-in. Both detectors run (`dual` 1) until `far` has been low for 8 cycles in a row, or until a 128-cycle window ends with a feedback count of 256 ± 1 half cycles, whichever comes first. The windows run back to back from the end of the preset. A held count shows that the frequency is in whatever `far` does, so a `far` that flickers on its threshold cannot keep the loop in dual mode.
- Settling. `dual` falls and the quiet count starts again from 0, so the rising edge alone brings the phase to its own zero. ACQ ends in TRACK once `far` has been low for LOCKCFG × 4 cycles in a row. The count ends on reaching that value, not on equalling it, so a lower LOCKCFG written during ACQ ends ACQ at the next cycle instead of forcing a timeout.

The dual detector serves the pull-in only, because a reference duty away from 50% moves the dual-mode lock point by half the falling edge's offset (0.5 ns at 40/60). With the quiet cycles counted in dual mode, `locked` rose up to 0.5 ns from where the rising edge later held the phase. Note that `far`'s threshold, 0.3 to 0.6 ns across the corners, is far wider than the 10 ps lock band. It is the 448 cycles on the rising edge that let the phase settle before `locked` rises.

CTRL.mode changes the two steps as follows.

| Mode | Pull-in | Quiet count |
|---|---|---|
| 0, auto | dual, until 8 quiet cycles or a held window | rising edge |
| 1, dual only | dual through ACQ and TRACK | dual, or the rising edge after a single fallback |
| 2, single only | none | rising edge, from the end of the preset |

In dual-only mode the loop leaves dual mode through the single fallback alone. A duty offset sets it when two windows in a row hold their count and `far` was high in at least 96 of the second window's 128 cycles. The cycles with `far` high are counted rather than required in an unbroken run, so a `far` that drops now and then still shows the offset. The judgment waits for a second held window to keep the pull-in transient out of it. The fallback stays until a restart, enable 0 or a new calibration, so a loss of lock in TRACK returns to ACQ in single-edge mode.

ACQ times out 2000 cycles after entry. When `dual` is still 1 at the timeout and the last window held its count, only the phase has failed to settle. The sequence then sets the single fallback, restarts the quiet count and the timeout, and continues on the rising edge without setting STATUS.timeout. Every other timeout, including a second one after such a fallback, sets STATUS.timeout and returns to BAND, or to KCAL or ACQ when overrides skip the searches. In automatic mode a held window already ends the pull-in, so the fallback on a timeout is reached in dual-only mode. Neither fallback is set with a 50% reference.

The logic bench checks these cases on the loop model (`build/bin/logic-bench tests/cases/model/{tt,ss_hot,ff_cold,slow,fast}.params` at 225839a, with the schematic divider's parameter files of that commit; the bench gives 0 failures in 59 cases on the extracted divider's files at bd13785).

| Case | Result |
|---|---|
| locked_phase, 50% and 45% duty, ±1% start error, every corner | phase moves at most 4.3 ps after `locked` rises (slow), 2.8 ps at ss_hot and 0.4 ps at tt; no single fallback at 50% |
| far_flicker, 41.2% duty at tt, `far` random in dual mode with probability 0.1, 0.5 and 0.9 | dual left 142, 136 and 256 cycles into ACQ, TRACK after 689, 689 and 717 cycles, no timeout |
| far_flicker, same duty, dual only, probability 0.1 | fallback at the timeout after 2000 cycles, TRACK after 2452 cycles, no STATUS.timeout |
| lockcfg_lower, tt | LOCKCFG 112 written to 50 after 300 quiet cycles (544 cycles into ACQ), TRACK 2 cycles later |

The bench forces `far` only while `dual` is 1, since the flicker comes from the dual-mode offset and ends with it.

## Reference duty

The duty range is 40 to 60%. In dual mode a 40/60 reference leaves 0.5 ns on each detector, above `far`'s threshold at tt (0.44 ns in the model's file) and ff_cold (0.30 ns), so `far` can stay high in dual mode and the held window then ends the pull-in. A smaller offset leaves `far` low, and the quiet run can end the pull-in sooner. Either way the rising edge removes the offset before the quiet count completes. In the cold starts of the logic bench at 40% and 60% duty, ACQ lasted 596 to 712 cycles at every corner (at 225839a).

We chose the switch point by sweeping the pull-in exit through the logic. For each candidate, PULLIN_QUIET, WINDOW_END and WINDOW_HELD in `samdip_ctrl_seq` were set, the model was rebuilt from 5fafd59, and the lock command ran at every model corner over duty 40 to 60% in 0.5% steps, on the schematic divider's parameter files of that commit:

```
for c in tt ss_hot ff_cold slow fast; do
  for d in $(seq 40 0.5 60); do
    build/bin/samdip-model lock --params tests/cases/model/$c.params --duty $d
  done
done
```

Each entry is the worst `lock_time_us` of the sweep (the worst of 8 start phases at +1% and −1% frequency error, automatic mode, LOCKCFG at 448) and the duty where it occurs. slow and fast are made-up test corners.

| Pull-in exit | tt | ss_hot | ff_cold | slow | fast |
|---|---|---|---|---|---|
| before: no switch, 448 quiet cycles in dual (8470ad0) | 8.44 µs, 41.5% | 8.63 µs, 40% | 7.92 µs, 44% | 9.02 µs, 40.5% | 8.20 µs, 58% |
| 8 quiet cycles or a 256-cycle window | 4.08 µs, 60% | 4.92 µs, 59.5% | 3.87 µs, 40% | 5.15 µs, 60% | 3.77 µs, 40% |
| 32 quiet cycles or a 256-cycle window | 4.13 µs, 60% | 4.97 µs, 59% | 3.87 µs, 40% | 5.17 µs, 59.5% | 3.77 µs, 40% |
| 128 quiet cycles or a 256-cycle window | 4.25 µs, 60% | 5.13 µs, 60% | 3.93 µs, 40% | 5.32 µs, 60% | 3.79 µs, 40% |
| 16 quiet cycles or a 128-cycle window | 3.66 µs, 59% | 4.95 µs, 59% | 2.84 µs, 40% | 5.16 µs, 60% | 2.55 µs, 60% |
| 8 quiet cycles or a 128-cycle window (chosen) | 3.65 µs, 60% | 4.92 µs, 59.5% | 2.83 µs, 40% | 5.15 µs, 60% | 2.54 µs, 40% |
| 8 quiet cycles or a 64-cycle window | 3.65 µs, 60% | 4.92 µs, 59.5% | 2.83 µs, 40% | 5.15 µs, 60% | 2.44 µs, 57.5% |
| single edge only, any candidate | 3.62 µs | 4.93 µs | 2.79 µs | 5.13 µs | 2.42 µs |

- A longer quiet run keeps dual mode longer and only delays the switch, since the phase settles on the rising edge in any case.
- The window sets the lock time at duties whose offset keeps `far` high, where it is the only exit. A 64-cycle window gains only at the fast corner, and it holds its count to ±1 half cycle at frequency errors up to 0.8%, so it says little about the frequency. We kept 128 cycles.
- With the chosen exit the lock time at 50% is 3.62 µs at tt, 4.90 µs at ss_hot, 2.80 µs at ff_cold, 5.09 µs at slow and 2.42 µs at fast. Only the made-up slow corner is above 5 µs, and it was 5.29 µs before.

The lock time against duty from 40 to 60% in 0.5% steps is in the generated "Lock time against reference duty" table (`doc/duty_table.md`, made by `make duty-table`). These figures come from the model alone and have not been run on the schematic.

## Stopped clocks

A watchdog on `fbclk` sees a toggle flop of the reference through two two-flop synchronisers, one clocked on each edge of `fbclk`. A feedback cycle is quiet when neither synchroniser saw the toggle change, and three quiet cycles in a row set the watchdog's flop, `ref_lost`. Away from lock, a BAND trial or the ACQ preset can leave `fbclk` within about 5·10⁻⁵ of the reference rate, and one of its edges then dwells on the toggle's edge for many cycles. Its samples resolve early or late at random, and an early sample followed by a late one, or the reverse, shows no change, which tripped the watchdog with the reference running when it sampled on the falling edge alone (the design review, DR23). The other edge is half a feedback period away and sees every change. With `fbclk` up to twice the reference rate it sees each toggle value at most twice, so a running reference leaves at most one quiet cycle in a row. This covers the 20% fast `fbclk` of BAND at the top of a band with margin. The count runs on the falling edge, and the falling synchroniser always reports the last change, so the rising one does not add to the latency below. `make logic-watch`, which `make test` runs, checks the watchdog alone in Icarus with each `fbclk` edge held on the toggle's edge.

`ref_lost` clears `locked` and `pump_en` at once through an AND with the sequencer's flops, and `pump_en` 0 resets both detectors without a reference edge. These two outputs are the only ones that are not flops. The latency is 55 ns from the last reference rising edge in lock, or 45 ns from the first rising edge that fails to come. The DN pulse that runs until then moves C1, after which vctrl holds on C1.

When the reference returns, `ref_lost` passes through a synchroniser into the reference domain. The sequencer then leaves TRACK for ACQ with the pump held, the preset off and `lol` set, or starts the calibration again from BAND or KCAL, since a count taken across a stop cannot be trusted. It answers with a hold flop, set on the same edge that clears its own `pump_en` and `locked` flops. The watchdog releases `ref_lost` only once it sees that hold through its own synchroniser and sees the toggle running, so the sequencer has always seen the stop before the detectors can leave reset. The pump runs again two cycles after the release, and ACQ continues without the preset.

When `fbclk` stops in BAND, KCAL, ACQ or TRACK, no feedback edge is counted. Four reference cycles in a row without one set fb_stop and park the loop in FAIL, with the preset at mid and the pump off. `fbclk` is at least 80 MHz in those states, so every reference cycle has at least one of its edges, and the synchroniser can move one into the next cycle, which leaves at most one empty cycle. FAIL is reached 9 cycles after the stop, counting the synchroniser and the edge register. OFF and BIAS are left out since the oscillator may not run there.

| Case (logic bench, tt, model) | Result |
|---|---|
| ref_stop, 2 µs in TRACK | `locked` and `pump_en` low by 48 ns after the first missing rising edge (sampled once a period), vctrl 99.7 mV lower at the end of the stop, TRACK again 4.72 µs after the reference returns |
| fb_stop in TRACK and in KCAL | FAIL with fb_stop 9 cycles after the stop |

## Control window

The `window` pin tells the system that the slow tuning path has run out of range, so that it can start a new calibration at a quiet time instead of losing lock later. In TRACK the slow path moves vslow over milliseconds until vctrl sits at the mid preset, so a vctrl that stays near an end of its window once the slow path has settled means that vslow is on its rail. The flag is therefore armed first and set second.

The loop filter holds two comparators on vctrl, whose outputs reach the logic as `vctrl_low` and `vctrl_high`. `vctrl_low` is 1 while vctrl lies below about 0.333 of VDD (0.60 V at 1.8 V) and `vctrl_high` while it lies above about 0.611 of VDD (1.10 V). Both levels sit inside the oscillator's control window of 0.5 to 1.2 V, so they are seen before the loop reaches a rail. The logic is clocked by the reference, so each input passes through a two-flop synchroniser, and WINDOW.low and WINDOW.high read the synchronised levels at any time.

### Arming

WINDOW.armed is set in TRACK once both levels have been 0 for 16 cycles in a row, that is once vctrl has been inside the window. The first lock after a calibration does not arm the flag when it lies beyond a threshold. BAND keeps the nearest band at or above 3.2 GHz at the mid preset, so the first lock can lie up to one band step below mid, and at ss_hot that is below `vctrl_low`'s threshold, while vslow still rests at its mid level. The slow path then brings vctrl inside, and the flag is armed on the way.

WINDOW.armed is also set 2^22 cycles (41.9 ms) after the preset last held vslow at mid, whatever vctrl does. A vctrl that never comes inside after a calibration can only be held beyond a threshold by a slow path on its rail, and this time is long enough for vslow to reach its rail from mid at every corner (the note The window flag rose at the first lock, section The time limit, gives the bound).

The preset holds vslow at its mid level, so the arming and its time are cleared while the preset is on: in OFF, BIAS, BAND, KCAL, the preset of ACQ and FAIL. A restart therefore clears the arming. ACQ entered from TRACK after a loss of lock or a stopped reference runs without the preset and vslow keeps its level, so the arming is kept.

### Setting and clearing

In TRACK, each level keeps its own count of consecutive cycles. When the flag is armed and either level has been 1 for 16 cycles in a row, WINDOW.edge is set and the output pin `window` follows it. The counts are held at 0 in every other state, since vctrl starts from 0 V at power-up and can cross the window during the pull-in. They run in TRACK whether or not the flag is armed, so a level that has lasted when the time limit arms the flag sets it on the next cycle. Within those 16 cycles a level must not drop, so a vctrl that sits on a threshold and toggles the comparator (its hysteresis is about 20 mV) does not set the flag until it stays beyond it.

WINDOW.edge is cleared by writing 1 to bit 2, by a restart or by reset. A level that still lasts sets the flag again on the next cycle, so a clear only holds once vctrl has moved back inside the window. TRACK is not left and `locked` stays 1 while the flag is set, because the loop still locks.

When `window` rises, the loop is still locked, but vslow is on its rail and vctrl has drifted to within about 0.1 V of an end of its window since the calibration (DR16 describes the drift with temperature and supply). The system should start a new calibration at its next quiet time, by writing CTRL.restart with enable 1, which takes about 190 µs without `locked` (BIAS, BAND, KCAL and ACQ). The loop keeps its lock until vctrl reaches the end of the window, so the time left depends on how fast the temperature and supply still move.

A drift fast enough to take vctrl beyond a threshold before the slow path can follow would set an armed flag with vslow still in range. With the slow path's time constant of 1.2 to 2.7 ms that needs about a band step of drift within a few milliseconds, far faster than the die's temperature moves.

### Checks

The logic bench checks the flag on the loop model through the Verilated logic (`make logic-test` at c5594a8, the five corner files and the eight drift pairs, parameter files from the schematic with the extracted divider). The model compares vctrl at each reference rising edge with `window_low_v` and `window_high_v` from the parameter file, without hysteresis. Files that give no thresholds (slow, fast) take 0.333 and 0.611 of VDD. The settling runs watch TRACK until vctrl has come back to within a quarter of its first lock's distance from mid, at most five of the slow path's time constants (Kvco Ts / Ks at the first lock).

| Case | What it runs | Result |
|---|---|---|
| window_flag, calibrated band | tt, band 6 by override, first lock at 0.846 V | armed 16 cycles into TRACK, WINDOW 0x08 for 500 cycles |
| window_flag, relock | the same, then every band +1% in TRACK | TRACK again 542 cycles later at 0.507 V, below the low threshold, armed throughout, flag 16 cycles into the new TRACK |
| window_flag, low end | band 5, first lock at 0.497 V, then every band moved 50 kHz a cycle | no flag or arming in ACQ or 40 cycles of TRACK (0x01), armed after 34.5 MHz of drift inside, flag 16 cycles after the level on the way back out (0x0d), held through a clear while the level lasts and a drift inside (0x0c), cleared by writing 0x04 with the arming kept (0x08) |
| window_flag, high end | band 9, first lock at 1.338 V, moved the same way | no flag or arming for 40 cycles of TRACK (0x02), armed inside, flag 16 cycles after the level (0x0e), flag and arming cleared by a restart |
| window_settle_limit | the logic alone in TRACK, fbclk at the reference rate, vctrl held below the low threshold | armed 4194304 cycles after the preset's release, flag on the next cycle (0x0d), both cleared by a restart |
| window_band_edge, tt, ss_hot, ff_cold | each file's band-edge shift that keeps the band highest above 3.2 GHz (0.983, 0.991 and 0.976 of a step), cold start | first lock at 0.6489, 0.5679 and 0.6829 V, armed 16 cycles into TRACK, no flag over 2.96, 3.65 and 1.64 ms of TRACK, vslow 487, 434 and 416 mV from its nearer end at the end |
| window_band_edge, slow, fast | the same, no slow path, 2000 cycles of TRACK | first lock at 0.5489 V, below 0.5694 V and never armed, and at 0.7335 V, armed after 16 cycles, no flag |
| window_first_lock_ss_hot | ss_hot, every band −63 MHz (band 4 at 0.969 of a step), cold start | first lock at 0.5651 V, armed 16 cycles into TRACK, no flag over 3.77 ms |
| window_first_lock_ss_hot_deeper | every band −62.5 MHz (band 4 at 0.981 of a step) | first lock at 0.5620 V, below vlow, armed 34.0 µs into TRACK, no flag over 3.77 ms, vslow 427 mV from its nearer end at the end |
| drift_ramp, six measured pairs and the held pair | ramps over five slow time constants | armed before the ramps, no flag, no `lol` |
| drift_ramp, beyond the slow path's reach | the made-up pair | flag at 1029.57 µs with vslow on its rail, `lol` at 1179.97 µs |
| `make logic-drift-planted` | the made-up narrow pair, vlow's threshold above the settled vctrl | vctrl never inside, armed by the time limit before the ramps (which start 42.0 ms after TRACK), and the ramp case fails on the pin with vslow 524 mV from its rail, as planted |

A drift pair whose integrator reference lies beyond a threshold, as in the narrow pair, can arm the flag only by the time limit, so its ramps start once that limit has passed.

## Reset

`rst_n` resets every flop at once, with or without a clock, and its release reaches the logic on the second rising edge of `clk`. In the Icarus reset test both comparator inputs are low until TRACK has lasted 20 cycles, which arms the flag, and `vctrl_high` then rises, so `window` is set in TRACK and checked for unknown values at 1 as well (the test stops if it does not rise). The watchdog starts watching at the first toggle it sees after the release. The state after reset is OFF with the reset values above.

## Verilated model

`make ctrl-lib` builds `build/lib/libsamdip_ctrl.a` (`CTRL_LIB`), which holds the Verilated classes and the Verilator runtime. `CTRL_INCLUDE` gives the include flags for `Vsamdip_ctrl.h` and the Verilator headers. Verilator renames the port `far` to `__SYM__far` in C++, since `far` is a reserved word for some compilers. A program is compiled and linked as follows:

```
g++ -std=c++17 $(CTRL_INCLUDE) -c loop.cpp
g++ loop.o $(CTRL_LIB) -pthread -o loop
```
