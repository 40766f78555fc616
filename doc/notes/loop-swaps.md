# Loop swaps from behavioural to transistor blocks

We closed the loop on behavioural stand-ins first (`bench/samdip_behavioural.spice`) and then put the transistor blocks in one at a time, each as it arrived. `bench/make_top.sh` writes `samdip_top` with a chosen set of blocks as stand-ins, and `bench/loop_behavioural.sh` runs the loop bench on it at tt. All runs use the loop deck's timing (reference 1 ns early at the first compared edge, dual mode, `dual` low at 1.5 us, reference period +0.2% at 2.0 us, end at 3.5 us) and `samdip-measure lock` on 1.8 to 2.0 us. Each transistor block is the file in `analog/` as it stood when the run started.

## Results

| Run (transistor blocks) | locked | mean_ps | wander_ps | settle_us | step_residual_ps | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|
| none, fast variant | 1 | -15.9 | 0.8 | 0.90 | -18.2 | 22.58 | 31 |
| none | 1 | -14.2 | 1.5 | 0.92 | -17.4 | 22.61 | 210 |
| bias | 1 | -14.0 | 1.4 | 0.89 | -18.9 | 22.37 | 251 |
| div16 | 1 | -14.8 | 2.0 | 0.87 | -16.5 | 21.65 | 237 |
| pfd | 1 | -15.9 | 1.7 | 0.90 | -15.5 | 22.12 | 530 |
| c2c (all four) | 1 | -13.4 | 1.5 | 0.92 | -18.9 | 21.35 | 446 |
| divq | 1 | -14.3 | 2.5 | 0.89 | -18.5 | 22.69 | 643 |
| vco | 0 | -118.7 | 16.8 | 1.80 | 84.7 | 22.49 | 626 |
| all but cp and lf | 1 | -39.5 | 3.2 | 1.56 | -6.8 | 23.53 | 1466 |
| all but cp | 1 | -40.6 | 3.3 | 1.55 | -6.2 | 23.99 | 1525 |
| all (loop bench under signoff) | 1 | -22.5 | 3.0 | 1.54 | -11.3 | 23.54 | 1767 |
| pfd, cp, lf, bias, fast variant | 1 | -3.3 | 1.5 | 0.83 | -17.0 | 21.40 | 416 |

The stand-ins draw their block's budget current, so power in the mixed runs is the budget with the real blocks' own draw in place of theirs. The mean of about -15 ps in the locked runs is not a static error of the stand-ins. It is the tail of the 1 ns start, still decaying with the loop's slow pole (about 0.7 us).

With the real oscillator the band search picks band 6 (3.2046 GHz at the mid preset), and in the full loop the pre-run put the oscillator at 3.2020 GHz. Every run from the all-but-pump row on started with the first compared edge 998 ps early, as planned. A first run of the all-but-pump case gave a start error of -3670 ps because two block files were edited between its pre-run and its loop run, so we discarded it (see the note on the pre-run split) and reran it on copies.

In the transistor runs the window mean of -20 to -40 ps is partly still the tail of the start and partly the detector's own offset. In dual mode the phase settles near -27 ps and moves by about -18 ps when `dual` goes low at 1.5 us, so the rising-edge and falling-edge detectors lock at slightly different points. The static error is held by the pump bench's own row, so the loop bench only shows it.

## Oscillator swap

The oscillator run did not lock by the window. The band search (real oscillator loaded by the real `samdip_divq`) picked band 6 at 3.2045 GHz, but in the loop the divider was the stand-in, which has no input capacitance, so the oscillator ran at 3.232 GHz, a 1% error. The loop pulled in without a slip, overshot to -600 ps and was still settling through the window (-135 to -101 ps, so 16.8 ps of wander). This matches the plan's 2.9 us to settle from 1% in dual mode. With the real divider in the loop the band search sees the same load, and the start error is at most half a band step.
