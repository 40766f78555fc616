# BAND kept a band below 3.2 GHz near a band edge

## What we saw

With the corner parameters regenerated from the extracted divider (`make model-params` at 8470ad0, every band 0.18 to 0.29% lower), the logic bench failed 6 of its checks (`build/bin/logic-bench` on the five parameter files, 43 cases).

- `cold_tt` kept band 6, 0.14 of a band step below 3.2 GHz at the mid preset, where band 5 is the nearest band at or above it.
- `cal_fail_band` (every band 300 MHz up) went on to KCAL instead of FAIL. Band 15 then misses 3.2 GHz at the mid preset by 34.3 MHz, more than the 31.25 MHz (5 half cycles) at which BAND gives up.

A sweep of every band across one band step showed the same on every parameter file, not only at tt. Between 4 and 7 of 48 shifts kept the next slower band, up to 5.45 MHz (0.195 step) below 3.2 GHz (ff_cold). Moving band 15 or band 0 to miss by 28 to 35 MHz in steps of 0.5 MHz gave FAIL in only 2 and 3 of the 8 points that miss by more than 31.25 MHz.

## Cause

A count over 256 reference cycles is the true number of half cycles rounded up or down, depending on where the window falls on the feedback edges. A count of 512 can therefore come from a band anywhere within one half cycle (6.25 MHz, about 0.2 of a step) either side of 3.2 GHz. BAND took 512 as at or above, so a band just below 3.2 GHz could win over the right one. The FAIL decision had the same blind spot, since a true miss of 5.49 half cycles can read as 5.

## Fix

- BAND recounts the band it would keep over 2048 cycles against 4096 whenever that band counted exactly 512 or the nearest band missed by exactly 5. Every other count is on the side it reads, so no other case needs it.
- After a 512, a recount below 4096 hands the choice to the next faster band, which the search already measured above 512. After a miss of 5, a recount that misses by more than 40 goes to FAIL.
- A 1024-cycle recount would leave a margin of 1.56 MHz, up to 0.063 of the smallest band step. At 2048 cycles the margin is 0.78 MHz (under 0.032 step). At 4096 it would be 0.39 MHz, for another 20.5 µs.
- The recount costs 2098 cycles when it runs, so BAND lasts 1530 or 3628 cycles (15.3 or 36.3 µs) against the plan's 16 µs. It ran in 8 to 14 of 48 shifts per parameter file.

On the regenerated files the logic bench passes all 52 cases, `cold_tt` keeps band 5 (0.86 step above), and `cal_fail_band` ends in FAIL again. The registers document gives BAND's guarantee and the sweep figures.
