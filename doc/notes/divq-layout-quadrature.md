# Quadrature offset of the first divider layout

## What we saw

The first drawn divider put a systematic error between I and Q that the schematic does not have. All figures below are from the divq bench, `signoff sim signoff/samdip_divq.toml divq --corner CORNER --out build/sim/NAME`, nominal devices, on the extracted layout or with `--schematic`.

| Run | quad_error_ps | rise, fall | quad_divq_ps | swing_i, swing_q |
|---|---|---|---|---|
| Schematic, tt | 0.15 | 0.08, -0.02 | 0.04 | 651.0, 651.0 mV |
| First layout, tt | 2.05 | 1.20, 1.99 | 1.29 | 634.1, 645.7 mV |
| First layout, ss_hot | 2.97 | 2.14, 2.91 | 1.69 | 735.9, 749.1 mV |

The mismatch row allows 5 ps over 20 samples and had 0.63 ps of margin on the schematic, so an offset of 2 ps built into the layout would have used it up.

## Cause

The master is the slave mirrored about the centre line with its nets renamed, and that renaming is a 4-cycle on the data nets (qn to ip to qp to in to qn). The wiring is only quadrature-symmetric if its capacitance is unchanged by that cycle. The first layout broke it in three places.

- The four data nets ran as one full-width bus in the order ip, in, qp, qn at a 0.5 um pitch. Each net had different neighbours, so ip had 5.84 fF to vss against 4.74 fF on qn, and the bus neighbours in and qp coupled by 3.16 fF against 0.57 to 0.84 fF for the other pairs of the cycle.
- The two clock buses lay at the same heights in both halves. The slave's track clock ran beside its track tail node, but the master's ran beside its hold node, so tst saw 1.23 fF of ckng against 0.89 fF of ckpg on tmt.
- Each ABBA pair had its outer devices' drains at both ends of one diffusion and the inner devices' drain in the middle. Extracted, qn and ip carried twice the drain area of qp and in (2.32 against 1.16 um2 a device).

## Fix

- The data tracks now lie between five vss tracks, and every riser and every load strap spans the whole bus, so each data net crosses every other one the same number of times.
- The clock buses cross at the centre, ckpg on met2 and ckng on met1, so each latch has its track clock on the lower bus next to its track tail node.
- Each pair row is two mirrored diffusions with a dummy between them, so all four drains sit at a diffusion end beside a vss dummy.
- The pair's two tail tracks share one height between qn and qp, the riser columns put each tail riser between the p and n risers, and the risers span both gate bars.
- Every load has vdd on li1 and met1 on both sides, and the ib riser is repeated on the other side of the centre.

The pair rows grew by 1.6 um and the block by 2 um in height, to 2405 um2.

| Run | quad_error_ps | rise, fall | quad_divq_ps | swing_i, swing_q |
|---|---|---|---|---|
| Final layout, tt | 0.30 | 0.24, 0.23 | 0.22 | 636.4, 637.7 mV |
| Final layout, ss_hot | 0.28 | 0.24, 0.23 | 0.19 | 740.1, 741.2 mV |
