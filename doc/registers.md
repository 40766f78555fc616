# samdip_ctrl registers

The control logic runs on the 100 MHz reference. A write is taken on the rising edge of `clk` while `reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register is 8 bits wide. Reserved bits read 0, and unmapped addresses (6 to 15) read 0.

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
| 5 | LOCKCFG | quiet | 7:0 | 112 | RW | ACQ leaves after 4 × quiet consecutive cycles with `far` low (448 at reset) | 0 is refused and flagged |
| 6 to 15 | | | | 0 | | | ignored, not flagged |

A refused write changes nothing but STATUS.refused. An event and its write-one-to-clear in the same cycle leave the flag set. A restart clears lol, timeout and refused, the calibration results and KCAL, and keeps CTRL, the override codes and LOCKCFG. An override or mode written while the sequence runs reaches the outputs at once, and the sequence reads the overrides when it leaves BIAS or BAND and when ACQ times out.

## Sequence

| State | Outputs | Leaves when | Cycles |
|---|---|---|---|
| OFF | `pd` 1, `preset` 1 at mid, band 8, trim 8 | enable 1 | |
| BIAS | `pd` 0, `fast` 1, `preset` 1 at mid, `pump_en` 0, band 8 | 200 cycles | 200 |
| BAND | `preset` 1 at mid, band under trial | five measurements | 1530 |
| KCAL | `preset` 1 at low, then at mid | two measurements | 16896 |
| ACQ | `preset` 1 at the nearest level for 128 cycles, then `preset` 0, `pump_en` 1, `dual` 1 | LOCKCFG quiet cycles, or a timeout 2000 cycles after entry | 576 and up |
| TRACK | `dual` 0, `pump_en` 1, `locked` 1 | loss of lock | |
| FAIL | `preset` 1 at mid, `pump_en` 0, `dual` 0, `cal_fail` 1 | restart, enable 0 or reset | |

Both edges of `fbclk` are counted, so a count over N reference cycles is 2N at lock and is quantised to half a feedback cycle. Each measurement settles for a fixed time and then counts. BAND settles for 50 cycles and counts for 256, and KCAL settles for 256 and counts for 8192.

BAND is a successive approximation from band 8. A bit is kept when the count is above 512 (too fast, so a slower band is needed). After the fourth step the untried neighbour of the last trial is measured, so the trials hold the two bands either side of 3.2 GHz. Of the bands tried whose count is at or above 512, the one nearest 512 is kept, so the loop locks below the mid preset, between it and about one band step lower, where KCAL measures; only when no band reaches 512 is the nearest kept. When the nearest count of all misses 512 by more than 5 half cycles (about one band step), the sequence goes to FAIL.

KCAL takes D as the mid count less the low count, so Kvco is measured over the 0.08 VDD next to the lock point rather than across the whole ladder, which a bent tuning curve would misstate. The trim is 8 + round(ln(D0/D)/ln(1.065)), with D0 = 110.592 half cycles, the difference over 8192 cycles at Kvco 150 MHz/V and 1.8 V. The logic implements the rounding as a table of thresholds. D at or below 73 gives trim 15, and D above 177 gives trim 0. D below 67 or above 194 cannot be brought within ±6% by any trim, so the sequence goes to FAIL.

ACQ presets the ladder level (mid from BAND, low or mid from KCAL) whose count was nearest the target, scaled to one 256-cycle window; the high level of the ladder is not used by the sequence. When overrides skip both searches, the level is mid. ACQ entered from TRACK keeps the pump running and skips the preset, since the loop is close to lock there. A timeout sets STATUS.timeout and returns to BAND, or to KCAL or ACQ when overrides skip the searches.

In TRACK, a count over 256 cycles that misses 512 by 4 half cycles or more, or `far` high for 4 cycles in a row, sets `lol` and returns to ACQ. `far` and both Gray counts pass through two-flop synchronisers.

FAIL parks the loop with the oscillator running in the band found, its control voltage tied to the mid preset and the detector held in reset. The clock stays near its target frequency, and `locked` stays 0.

## Reset

`rst_n` resets every flop at once, with or without a clock, and its release reaches the logic on the second rising edge of `clk`. The state after reset is OFF with the reset values above.

## Verilated model

`make ctrl-lib` builds `build/lib/libsamdip_ctrl.a` (`CTRL_LIB`), which holds the Verilated classes and the Verilator runtime. `CTRL_INCLUDE` gives the include flags for `Vsamdip_ctrl.h` and the Verilator headers. Verilator renames the port `far` to `__SYM__far` in C++, since `far` is a reserved word for some compilers. A program is compiled and linked as follows:

```
g++ -std=c++17 $(CTRL_INCLUDE) -c loop.cpp
g++ loop.o $(CTRL_LIB) -pthread -o loop
```
