# CPU time of the loop run

The loop bench (`benches/loop.sh`) first searches the band with short oscillator runs, then runs a 150 ns pre-run of the whole deck to place the reference, and then runs the whole transistor deck for 3.5 us. DR9 asks for the CPU time of that last run. ngspice runs on one thread (`num_threads=1`) with `method=trap` and a maximum step of 6.25 ps, 50 steps per 3.2 GHz cycle.

## Recorded run

| Item | Value |
|---|---|
| Command | `signoff sim signoff/samdip.toml loop --corner tt` |
| Deck | `benches/loop/loop.sp` with `analog/samdip_top.spice` and all eight leaf cells as schematics |
| Devices | 452 MOSFET instances (432 in `samdip_top`, 20 in the two PHY buffers) and 137 kit resistors and capacitors |
| Simulated time | 3.5 us |
| Time points | 564,162 |
| CPU time, transient | 1767 s (29.5 min), about 3.1 ms a time point |
| Bench in all | 31.5 min (band search 40 s, pre-run 75 s), inside the bench's 60 min |

The figure is ngspice's own "Total analysis time" of the 3.5 us run, on this machine while other simulations shared its cores. An earlier run on older versions of `samdip_c2c` and `samdip_divq` took 1705 s for 564,152 points.

## Over the 25 minute mark

The run takes 29.5 min, over the 25 min that the plan allows the deck. The step count is where the plan put it (560k points), but the deck holds 452 MOSFETs against the planned 250, mainly because the detector (107), the pump (75) and the four buffers (96) came out larger than the estimate, and each point costs about 3.1 ms rather than 2.5.

At tt the whole run still fits the bench's 60 min, and `lock_typical` is judged on it.

## Every corner in sign-off

A clean-clone run of `.ci/run` ran the loop bench at all three corners side by side, with the other benches sharing the eight cores. The transient CPU times were:

| Corner | CPU time, transient | Time points | locked |
|---|---|---|---|
| tt | 1877 s (31.3 min) | 564k | 1 |
| ss_hot | 1813 s (30.2 min) | 564k | 1 |
| ff_cold | 1989 s (33.1 min) | 564k | 1 |

Every corner's whole transistor run finished inside the bench's 60 min, so `lock_corners` is judged on the whole deck and not on the two-run substitute. The runs are slightly over 30 min a corner, and the deck has no margin for a larger oscillator or pump, so the substitute below stays the fallback.

After the bench began to set the pump trim from the presets, `signoff sim` runs of the loop bench, three corners side by side, took 1835 s at tt, 1773 s at ss_hot and 1937 s at ff_cold.

## Two-run substitute

Where a corner's whole run exceeds 30 min, two runs take its place, each named in its figures:

- Settling run: `bench/make_top.sh fast` replaces the oscillator, the quadrature divider, the four buffers and the divide-by-16 by one phase integrator (`samdip_vcofb_beh`) that gives `fbclk` directly. Its band frequency and Kvco are to be fitted to the band search and the vco bench at that corner. The detector, pump, filter and bias stay transistors, and the deck keeps the loop deck's timing, so `samdip-measure lock` judges it on the same window.
- Transistor run: the whole transistor deck started in lock, with vctrl preset to the settled value of the settling run and the reference placed a small known phase ahead, for ten reference cycles. It must show one `fbclk` cycle per reference cycle (32 oscillator cycles) and a correction of the right sign (UP for a late feedback edge). Ten cycles are about 3% of the full run.

We ran the settling run's deck once at tt with its stand-in at its default values (3.2 GHz at band 8 and 0.85 V, 150 MHz/V), not fitted, and the transistor detector, pump, filter and bias (`bench/loop_behavioural.sh vco divq c2c div16 fast`). It locked (mean -3.3 ps, wander 1.5 ps, no slip, settle 0.83 us) in 416 s of CPU time for 569,420 time points. The fitting of the stand-in per corner and the ten-cycle transistor run are not written yet.
