# ACQ never ended with a reference away from 50% duty

The fallback described here was replaced when the dual detector was limited to the pull-in (see the note on the dual-mode settling).

## Cause

In dual mode the rising-edge and falling-edge detectors share the loop, and the loop settles where their charges cancel. With a 40/60 reference the falling edges are 1 ns apart, so each detector settles 0.5 ns from its zero. `far` compares UP XOR DN with a threshold of 0.33 ns at ff_cold and 0.43 ns at tt, so it was high in every cycle. ACQ's quiet count never completed, ACQ timed out after 2000 cycles and the sequence ran BAND, KCAL and ACQ again without end.

## Fix

ACQ now looks for 256 cycles in a row with `far` high and a feedback count within one half cycle of 512. That is a held frequency with a static offset, and the logic finishes ACQ on the rising edge alone, with the pump running and no preset. At 50% duty the fallback never fires, and the lock time of the model through the logic at LOCKCFG 448 is unchanged at every corner. Every duty from 40 to 60% now reaches TRACK at every corner in the logic bench.

## Stopped reference

The same review found that a stopped reference left `locked` high, since every flop ran on it. A watchdog on `fbclk` now clears `locked` and `pump_en` without a reference edge. The registers document, in its sections on reference duty and stopped clocks, gives both designs and their figures.
