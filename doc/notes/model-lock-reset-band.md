# Lock cases on the band register's reset code

## Failure

With a parameter file that carries no band table, `samdip-model lock --tuning T --band 5` stopped with "the run reached band 8, which has no tuning curve". The same command on a file with the table ran.

## Cause

The lock cases write BAND, TRIM and CTRL with the overrides before the engine starts, but the logic's band register takes the override on the next clock, the first reference rising edge at 5 ns. Until then it shows its reset code, 8, and the engine ran the oscillator on band 8's three-point curve for those 5 ns. The start phase from `aligned_start` assumes the written band throughout, so at every corner whose operating band is not 8 each case started a fraction of a feedback cycle away from its intended eighth. At tt band 5 runs about 95 MHz above band 8 near the lock point, so the start moved by about half an oscillator cycle, 1/64 of the feedback period.

## Fix

The lock scenario passes the logic's outputs to the engine through a small wrapper that shows the written band until the first reference rising edge, and the logic's own band from then on. Each case must also end on the written band. The trim shows its reset code for the same 5 ns, but the pump is held then, so it has no effect.

The figures move only at corners whose band is not 8, since only the sampled start phases change. On the before run's parameters at tt (`signoff sim signoff/samdip.toml model --corner tt` at a1f1906, schematic characterisation, band 5, loop model):

| Figure | Reset band for 5 ns | Written band |
|---|---|---|
| `lock_time_us` | 3.295 | 3.225 |
| `lock_time_single_us` | 3.545 | 3.485 |
| `dual_speedup_pct` | 7.05 | 7.46 |

On the committed `tests/cases/model` files, `lock_time_us` went from 3.255 to 3.245 µs at tt (band 6) and from 4.645 to 4.615 µs at ss_hot (band 3), and stayed at 2.685 µs at ff_cold (band 9), where the shift is too small to move a lock time. On the ff_cold before run (band 8) nothing changed.

The logic bench's duty table (`build/bin/logic-bench tests/cases/model/{tt,ss_hot,ff_cold,slow,fast}.params`, case duty_table, worst `lock_time_us` in µs) moved by up to 0.07 µs, in both directions, and its 43 cases still pass. The table in the register document now gives the new values.

| File | 40% | 44% | 50% | 56% | 60% |
|---|---|---|---|---|---|
| `tt.params`, before and after | 6.196, 6.206 | 7.226, 7.216 | 3.255, 3.245 | 7.144, 7.154 | 6.344, 6.334 |
| `ss_hot.params` | 8.656, 8.626 | 7.086, 7.046 | 4.645, 4.615 | 6.734, 6.664 | 8.324, 8.254 |
| `ff_cold.params` | 4.926, 4.926 | 7.896, 7.916 | 2.685, 2.685 | 6.424, 6.424 | 4.624, 4.624 |
| `fast.params` | 4.846, 4.846 | 6.626, 6.616 | 2.365, 2.365 | 6.534, 6.534 | 4.944, 4.944 |

`slow.params` (band 8) is unchanged.
