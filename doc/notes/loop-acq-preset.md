# Starting frequency error at ss_hot

## Failure

Once the band search ran with the loop filter on vctrl, the band nearest 3.2 GHz at ss_hot was band 3, at 3.2174 GHz at the mid preset, 0.54% high. The settling run of the loop bench (schematic, `signoff sim` at ss_hot, trim 11) started there and had not settled in the judging window. The mean over 1.8 to 2.0 us was -95.0 ps and the wander 11.6 ps, against 100 and 10 ps, so the corner read `locked = 0`.

## Cause

After the 1 ns start error has gone, the phase follows a slow tail from the filter's zero, R1 C1 = 0.77 us. Its size grows with the starting frequency error. The bands are about 1.1% apart, so the nearest band at the mid preset can leave up to about 0.55%, and at ss_hot it left nearly all of that.

## Fix

The start-up sequence knows the oscillator's frequency at all three ladder levels: BAND counts at the mid level and KCAL at the low and the high one. ACQ now starts from the level whose count is nearest the target. At ss_hot that is the low preset (3.1977 GHz, -0.07%), while tt and ff_cold keep the mid level. The loop bench picks the level in the same way from its tuning runs and prints `preset_used`.

This is a change to the plan's start-up sequence, so it is listed with the other changes in the design review and waits for the same independent review. `samdip_ctrl` must implement it. The specification's lock-time row still starts from a 1% error, on the model.
