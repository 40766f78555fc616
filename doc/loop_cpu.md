# CPU time of the loop run

The whole transistor deck of the closed loop (`benches/loop/loop.sp` with `analog/samdip_top.spice`, all eight leaf cells as schematics) runs for 3.5 us at a largest step of 6.25 ps, 50 steps per 3.2 GHz cycle. ngspice runs on one thread with `method=trap`. The deck holds 452 MOSFET instances (432 in `samdip_top`, 20 in the two PHY buffers) and 137 kit resistors and capacitors, and takes about 564,000 time points.

## Whole deck

| Run | Host | CPU time, transient | Time points |
|---|---|---|---|
| `signoff sim ... loop --corner tt`, trim 8 | first host | 1767 s (29.5 min) | 564,162 |
| clean-clone `.ci/run`, tt / ss_hot / ff_cold side by side | first host | 1877 / 1813 / 1989 s | 564k each |
| `signoff sim` at each corner, trim from the presets | first host | 1835 / 1773 / 1937 s | 564k each |
| 100 ns of the deck at tt, one run alone | second host | 291 s | 16,020 |

On the first host a time point cost about 3.1 ms. The second host is a 2.0 GHz Xeon on which the same deck costs 18 ms a point in its first 100 ns, so the 3.5 us run would take about 2.5 to 3 hours there. The plan allows the deck 25 minutes, and the specification's limit for the whole run is 30 minutes a corner. The deck is over both on the first host and far over them on the second.

The deck is larger than planned (452 MOSFETs against 250) because the detector (107), the pump (75) and the four buffers (96) came out larger than estimated. The time points are where the plan put them.

The figures above are from the deck as it was then. Since then the window comparators, the slow path and the detector's later changes have brought `samdip_top` to 509 MOSFET instances, counted from the schematics at 987a40e (detector 113, pump 75, filter with comparators 46, slow path 20). The timings above were not repeated with them.

## Time-out in CI

A CI run of `.ci/run` on the second host failed. The loop bench at tt had not finished after its 60 minutes, so `lock_typical`, `lock_corners` and `power` had no value. The same bench had finished in about 33 minutes on the first host. A time-out is a property of the host as much as of the deck, so sign-off no longer runs the whole deck.

## Two runs in sign-off

As the specification allows for a deck over 30 minutes, the loop bench (`benches/loop.sh`) now runs two shorter runs at each corner in place of the whole deck, and each figure it prints names its run. The bench keeps `minutes = 90`, because on the second host it took about 40 minutes with three corners side by side.

1. Oscillator runs. The oscillator, the quadrature divider, its four buffers, the divide-by-16 and the PHY buffers on transistors, with the loads of `samdip_top` and the loop filter on vctrl. The band search runs bands at 0.47 VDD for 16 ns, bracketing 3.2 GHz as the pump bench does, and keeps the nearest band at or above 3.2 GHz, as BAND does. The chosen band then runs at five control levels (0.25, 0.39, 0.47, 0.56 and 0.70 VDD) for 70 ns, measured over 60 to 70 ns (see the note on the length of the tuning runs). The 0.39 and 0.47 runs give Kvco and the trim, as KCAL will (see the trim note and the note on the bandwidth at ss_hot), and ACQ starts from whichever of those two levels is nearer 3.2 GHz (see the note on the starting frequency error). Two more runs at the control voltage of 3.2 GHz, one with a 20 mV step, give the varactors' capacitance on vctrl, `cvar_pf` (see the note on it).
2. Settling run (`settling_*`). Detector, pump, filter and bias on transistors. The oscillator, the quadrature divider, the buffers and the divide-by-16 are one phase integrator (`benches/loop/vcofb.spice`) whose tuning curve is the five measured points, linear between them, with `cvar_pf` on its vctrl port. The run keeps the loop deck's timing (reference 1 ns early, dual mode to 1.5 us, a 0.2% period step at 2.0 us, end at 3.5 us). Its largest step is 20 ps, because no 3.2 GHz waveform is left (see the note on the false solution at 100 ps). `samdip-measure lock` judges it on 1.8 to 2.0 us.
3. Ten cycles on transistors (`check_*`). The whole transistor deck in tracking, with C1 started at the control voltage where the tuning curve gives 3.2 GHz (`check_start_vctrl_v`) and vctrl lower by the varactors' start-up lift, which a 10 ns run of the deck measures (`check_lift_mv`). The reference is placed 200 ps before the feedback edge predicted by a 70 ns pre-run, whose edges are fitted from 30 ns (see the note on the shorter pre-run). `samdip-measure count` must find 32 oscillator cycles in every feedback cycle. The pre-run's feedback period gives the drift of the error with the loop open, and `samdip-measure correct` must see the loop pull the error, against that drift, toward zero by at least a fifth of its first value within ten reference cycles. `power_mw` is the mean supply power over this run.

`locked` is 1 only when the settling run locks and the ten-cycle run shows both the count and the correction. Every run on the transistor pump also records the pump's tap0 and stops the bench unless it starts within 0.2 to 1.0 V (see the note on the pump operating point in the loop decks).

The first version of the bench fitted its oscillator to tuning runs measured over 10 to 16 ns, and the whole deck then ran 0.10 to 0.24% faster than the fit, a drift of 10 to 24 ps a cycle in the ten-cycle run. With the runs measured after the frequency has settled and the pre-run fitted after the lift, the drift at tt is -1.5 ps a cycle and the run starts 199.9 ps early against the planned 200 ps.

## Recorded runs of the two-run bench

The tables below predate the calibration at the low and mid presets (tt now runs band 6 at trim 6, ss_hot band 3 at trim 10 and ff_cold band 9 at trim 6) and the runs side by side.

Schematic, `make loop` at tt and `bash benches/loop/sim.sh build/sim/loop_C C` at the other corners (both `signoff sim` of the loop bench), on an AMD EPYC host with 8 cores, at most two runs side by side:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim, ACQ preset | 6, 7, mid | 3, 11, low | 9, 6, mid |
| Kvco between the presets (MHz/V) | 158.2 | 133.1 | 157.2 |
| cvar_pf, at vctrl (V) | 0.787 at 0.837 | 0.759 at 0.669 | 0.882 at 0.868 |
| settling run: locked, mean, wander (ps) | 1, -11.8, 2.7 | 1, -8.7, 2.0 | 1, -7.5, 2.7 |
| settling run: settled after (us) | 0.97 | 0.72 | 1.14 |
| settling run: step residual at 3.4 to 3.5 us (ps) | -9.3 | -24.4 | -1.8 |
| settling run: CPU (s), time points | 485, 204k | 460, 198k | 459, 208k |
| ten-cycle run: oscillator cycles per feedback cycle | 32 to 32 | 32 to 32 | 32 to 32 |
| ten-cycle run: open-loop drift (ps a cycle) | -1.46 | -1.16 | -0.99 |
| ten-cycle run: start error, planned 200 (ps) | 199.9 | 200.3 | 199.2 |
| ten-cycle run: first, last, pulled by the loop (ps) | 200, 58, -127 | 200, 43, -145 | 199, 51, -138 |
| ten-cycle run: CPU (s), pre-run and run | 235 + 381 | 202 + 408 | 260 + 439 |
| power (mW) | 23.5 | 23.2 | 23.7 |
| locked | 1 | 1 | 1 |
| band search, tuning and varactor runs (min) | 4.0, 4.4, 0.7 | 3.5, 4.5, 0.8 | 3.7, 4.6, 0.7 |
| bench in all (min) | 27.9 | 27.0 | 28.7 |

The `make plots` run at tt repeated every figure of the tt column. The settling run is slower with the varactors' capacitance (0.97 us to settle at tt, against 0.51 us without), so its mean and wander in the judging window are larger than in the older runs below. The bench took 18 minutes at tt on this host before these changes (settling run 472 s, ten-cycle pre-run and run 163 + 332 s). The longer tuning runs add about 3 minutes, the longer ten-cycle runs about 2, and the buffers and divide-by-16 in the oscillator runs the rest.

The runs below are of the first version of the two-run bench, whose fit ran slow, schematic, `signoff sim signoff/samdip.toml loop --corner C` on the second host, three corners side by side:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim, ACQ preset | 6, 7, mid | 3, 11, low | 9, 6, mid |
| Kvco between the presets (MHz/V) | 157.6 | 132.6 | 158.4 |
| settling run: locked, mean, wander (ps) | 1, 2.7, 0.8 | 1, 1.6, 0.8 | 1, 4.2, 0.5 |
| settling run: settled after (us) | 0.51 | 0.45 | 0.58 |
| settling run: step residual at 3.4 to 3.5 us (ps) | -21.9 | -32.9 | -9.6 |
| settling run: CPU (s), time points | 1089, 201k | 1034, 196k | 1131, 206k |
| ten-cycle run: oscillator cycles per feedback cycle | 32 to 32 | 32 to 32 | 32 to 32 |
| ten-cycle run: open-loop drift (ps a cycle) | -17.7 | -10.3 | -24.4 |
| ten-cycle run: first, last, pulled by the loop (ps) | 207, -38, -68 | 207, -1, -104 | 203, -106, -65 |
| ten-cycle run: CPU (s), pre-run and run | 346 + 853 | 348 + 835 | 367 + 977 |
| power (mW) | 23.5 | 23.2 | 23.7 |
| locked | 1 | 1 | 1 |
| bench in all (min) | 42 | 41 | about 46 |

A clean-clone run of `.ci/run` at commit 55b26d8 on the second host (HOME empty) gave the same loop figures at every corner, including the pulled figures, and ended SIGNOFF OPEN with lock and faults passed. It took 76 minutes in all, of which the spec check took 73.

The `signoff sim` runs measured the ten-cycle correction without the drift. It was measured again from the same records with `samdip-measure correct --drift`, as the bench now does, which gave the pulled figures above. `make plots` redraws `doc/img/lock_tt.png` from its own run of the loop bench at tt, and `make loop` draws the same plot under `build/loop_tt/`. The committed figure is the one `make plots` drew with the benches of commit 9c3d4d5 (trim 6, with the calibration at the low and mid presets).

## With the model comparison

The loop bench now also characterises the blocks for the loop model, beside its own oscillator runs, and compares the model's step with the settling run. A clean-clone run of `.ci/run` at commit d416a72 on an 8-core AMD EPYC host (HOME empty) took 67 minutes in all, 310 minutes of CPU, with `make loop` running in a second clone for its first 35 minutes. The spec check took 51 minutes and the three faults 15. In that run the settling run took 451 / 438 / 467 s and the ten-cycle run 428 / 477 / 479 s of CPU at tt / ss_hot / ff_cold. `make loop` alone in a fresh clone took 35 minutes.

This is over the 30 minutes that CI aims at. The loop bench is the longest path, and the model bench with its jitter sources and the fault that reruns it at every corner come next.

## Runs side by side

The bench now runs the decks that do not depend on each other side by side. The band search runs as four decks of four bands, the tuning runs as five decks of one level and the varactor runs as two decks. The ten-cycle run starts beside the settling run, from the control voltage where the tuning curve gives 3.2 GHz, so it no longer waits for the settling run's mean vctrl. The decks are the same as before, and at every corner the oscillator runs, the settling run and the model comparison gave the same figures as the bench before the change.

At its peak, during the tuning runs, the bench runs six ngspice processes at a corner, its five tuning decks and one of the characterisation. With three corners side by side that makes 18. From the settling run on it runs two a corner, and a third while the characterisation lasts.

Schematic, `signoff sim signoff/samdip.toml loop --corner C`, on an AMD EPYC host with 8 cores. The side-by-side runs of both versions shared the host with other work.

| Figure | tt alone | tt / ss_hot / ff_cold side by side | before the change, side by side |
|---|---|---|---|
| band search (min) | 1.1 | 6.6 / 6.2 / 8.2 | 4.5 / 4.3 / 5.4 |
| tuning runs (min) | 1.2 | 5.8 / 6.0 / 4.7 | 5.5 / 5.6 / 5.5 |
| varactor runs (min) | 0.4 | 0.7 / 0.8 / 0.5 | 0.7 / 0.7 / 0.8 |
| settling and ten-cycle runs (min) | 11.3 | 14.6 / 14.2 / 15.7 | 8.1 + 12.1 / 7.6 + 13.0 / 8.4 + 12.8 |
| settling run, CPU (s) | 497 | 587 / 577 / 601 | 468 / 439 / 481 |
| ten-cycle run, CPU (s), pre-run and run | 289 + 385 | 358 + 516 / 363 + 483 / 411 + 529 | 293 + 429 / 349 + 428 / 330 + 432 |
| bench in all (min) | 13.9 | 27.8 / 27.2 / 29.2 | 30.9 / 31.2 / 32.7 |

Alone at tt the bench took 13.9 minutes against 27.9 before, and 39 minutes of CPU with the characterisation. With three corners side by side the oscillator decks of all three, 15 to 18 processes, outnumber the cores, and the band search then took longer than the single deck had. There the saving of about 3.5 minutes a corner comes from the ten-cycle run going beside the settling run. A clean-clone run of `.ci/run` at commit 9c3d4d5 on the same host (HOME empty, nothing else running) took 57 minutes in all, against 67 at d416a72. The spec check took 42 minutes and the three faults 14. The model bench in that run also starts the jitter sources beside the characterisation at tt and ss_hot, and a `signoff sim` of the model bench at tt so built took 8.3 minutes of wall time with other runs on the host, with the same figures as the bench before the change. The bench before it was not timed alone.

## With the extracted divider

Once the divider was drawn, every bench that holds it simulates its extracted netlist, and CI also runs the drawn divider's own configuration. A clean-clone run of `.ci/run` at commit 71c7bcc on the same host (HOME empty, nothing else running) took 76 minutes in all and 454 minutes of CPU. The spec check took 54 minutes, the three faults 19 and the drawn divider's configuration 2. The settling run took 529 / 523 / 494 s and the ten-cycle pre-run and run 410 + 564 / 393 + 528 / 409 + 608 s of CPU at tt / ss_hot / ff_cold. The extracted divider has 179 devices (each finger and dummy apart) and 155 capacitors, where the schematic had 39 devices and 8 estimated loads, and the ten-cycle pre-run took 393 to 410 s against 358 to 411 s before. The run was not repeated, so we have not split how much of the 12 extra minutes of the spec check comes from the extraction and how much from the host. CI stays well over the 30 minutes that it aims at.

## Whole deck on demand

`make loop-whole` runs the whole deck at tt (`LOOP_MODE=whole`) and draws its lock plot under `build/`. Its last recorded result is the one in the trim note (locked, mean -25.5 ps, wander 3.3 ps at trim 6, schematic), from the first host, before the band search carried the filter and before ACQ chose its preset level. It was not rerun after those changes, nor on the second host. The behavioural loop under `bench/` runs through the same code path of the bench, and it locked at tt (mean -13.8 ps, wander 0.9 ps, `bench/loop_behavioural.sh all`).

## CPU by deck at tt

The loop bench at tt with the extracted divider, before any cut (`taskset -c 3,4,5 signoff sim signoff/samdip.toml loop --corner tt`, at a1c524d, on three cores of the 8-core AMD EPYC host shared with other runs), took 17.9 minutes of wall time and 2406 s of user CPU.

| Part | Simulated | CPU (s) |
|---|---|---|
| band search, 4 decks of 4 bands | 16 x 16 ns | 254 |
| tuning runs, 5 decks | 5 x 70 ns | 354 |
| varactor runs, stepped and held | 2 x 26 ns | 53 |
| settling pre-run and run | 150 ns and 3.5 us | 16 + 423 |
| ten-cycle pre-run and run | 160 ns and 300 ns | 267 + 434 |
| characterisation: vco, pump and div16 benches | | 305 / 143 / 19 |
| characterisation: far and charge decks, measurements and model | | about 140 |

Its figures were those of the clean-clone run at 71c7bcc (locked, power 23.58 mW, model error 1.60%, band 5, trim 6). A held start for the ten-cycle run, with vctrl tied at its start voltage through 100 ohm until 45 ns so that a 100 ns pre-run could be fitted from 50 ns, made the pre-run slower after the hold let go (over 427 s against 267 s), so it was not kept. The bench is otherwise unchanged.

A clean-clone run of `.ci/run` at commit 365110a on the same 8-core host (HOME empty, nothing else running) took 75.7 minutes and 465 minutes of CPU (`/usr/bin/time`), against 76 and 454 at 71c7bcc. The spec check took 52 minutes and the three faults 21. The detector's new cases add about 85 s of CPU to each run of the pump bench, and the jitter sources on the calibration's band save about 32 s at tt and ss_hot. It ended SIGNOFF OPEN for `samdip` (the three flow rows pending) and SIGNOFF PASS for `samdip_divq`. No run pinned to two cores has been made.

## One run for the ten-cycle check

The ten-cycle run used to simulate its first 160 ns twice, once as the pre-run that the edge fit reads and once more at the start of the loop run, since the reference and the release only move after that stretch. The bench now runs it as one ngspice run (`paused_loop` in `benches/loop.sh`). The run stops at 160 ns with `stop when time = 160e-9`, writes the pre-run record and calls a resume script that the bench has written into the run folder. The script fits the feedback edges with `samdip-measure phase` and `stimulus.awk` as before, and `stimulus.awk` with `form=alter` writes the loop stimulus a second time as `alter @vref[pwl]` and `alter @vpump_en[pwl]` commands. The run sources them and resumes to 300 ns.

The static levels and the initial conditions are those of the pre-run, so only the two PWL sources change. `stimulus.awk` refuses a PWL corner at or before the pause, since ngspice cannot place a breakpoint in the past. Until the script has written its commands, the file the run sources holds a quit, so a failed fit ends the run with an error rather than letting it go on without a reference. The bench also requires the run's "loop stimulus loaded" line and the plan. With one run the pre-run and the loop run read one netlist, so they can no longer start from different operating points (see the note on the pre-run and loop run starting apart).

We checked the mechanism before the full deck.

- In ngspice-45, `alter` of a `pwl` vector replaces the source's coefficients and makes it a PWL source, and a source that was DC holds no pending breakpoint, so the next accepted step sets one at the next corner. On a small RC deck the stop landed at 16 ns exactly and the altered corners were hit as breakpoints.
- With the bench's own functions and a behavioural stand-in for the top, the paused run and the two runs gave the same plan, the same 14 phase errors to the 0.1 fs they are printed to, and the same supply current.
- A fit with no edges after `fit_from` and a reference edge before the pause both ended the run with "ngspice stopped on check".

Schematic, `taskset -c 2,3,4 signoff sim signoff/samdip.toml loop --corner tt --out build/l_tt` at commit aa5fdc8, on the 8-core AMD EPYC host shared with other runs (load average near 11), against the clean-clone CI run at 365110a:

| Figure | two runs (CI, 365110a) | one paused run |
|---|---|---|
| record to 160 ns | 25620 points | the same, bit for bit |
| plan: compared edge, feedback period | 187.0315 ns, 9.999694 ns | the same |
| start error, planned 200 (ps) | 199.8 | 199.7 |
| oscillator cycles per feedback cycle | 32 to 32 over 11 periods | 32 to 32 over 11 periods |
| first, last, free, pulled (ps) | 199.763, 82.742, 196.703, -113.961 | 199.747, 82.710, 196.687, -113.977 |
| power (mW) | 23.589 | 23.589 |
| time points | 25620 + 48188 | 48191, of which 25620 to the pause |
| CPU (s) | 428.9 + 481.8 = 910.7 | 686.2, of which 341.2 to the pause |
| wall time (min) | 7.2 + 8.1 | 11.5, of which 5.7 to the pause |
| locked | 1 | 1 |

The pre-run record, the fitted edges, the plan and the loop stimulus are identical to those of the CI run. The small differences after 160 ns come from the pause itself. ngspice ends a step exactly at the stop time and restarts from there with a short step, as at any breakpoint, while the two-run loop run went through 160 ns without one. That adds 3 time points and moves every later phase error by 0.014 to 0.033 ps. Every other figure of the bench, the settling run and the model comparison included, equals the CI run's.

The CPU cost of a time point depends on how busy the host is. To the pause it was 13.3 ms here against 16.7 ms in the CI pre-run, and after it 15.3 ms against 10.0 ms in the CI loop run. Counted in time points, the paused run drops the 25620 points of the pre-run, about 35% of the pair, which at the CI run's own rate is the 429 s of its pre-run at each corner, about 21 CPU-minutes for the three. The bench in all took 29.8 minutes and 3927 s of user CPU (`/usr/bin/time`) on the busy host, against 17.9 minutes and 2406 s for the run by deck above, so this single run says nothing about the bench's total. We ran tt only. ss_hot and ff_cold, `make loop-whole` and CI were not run. The settling run and the whole deck keep their separate pre-runs, since the settling pre-run costs 16 to 30 s.

### Shorter pre-run

The pre-run lasted 160 ns because vctrl and C1 started together and the varactors' lift on vctrl, about 43 mV at tt, drained into C1 with about 38 ns. The bench now runs the whole deck for 10 ns first (`check-lift`), fits the lift from it, and starts vctrl that much below C1's zero node, so that the lift leaves the two together. The run then pauses at 70 ns and fits the edges from 30 ns, and the release, the reference, the end and the power window move 90 ns earlier (see the note on the shorter pre-run).

Schematic at tt, band 5, trim 6. Before is the paused run at a1f1906 rerun alone from its bench folder, pinned to one core of the shared 8-core host (load average 12 to 17). After is `taskset -c 4,5 signoff sim signoff/samdip.toml loop --corner tt` with the change on the same host, where the two runs shared the two cores with the settling run and the characterisation. The CI run at 13609d7 gave the same 48,191 time points, 25,620 of them to the pause, and 701 s at tt.

| Figure | Before | After |
|---|---|---|
| lift run: time points, CPU (s) | | 1620, 23.1 |
| check_pause_time_points, check_pause_cpu_s | 25620, 371.5 | 11220, 201.5 |
| check_time_points, check_cpu_s | 48191, 731.9 | 33791, 532.8 |
| both runs: time points, CPU (s) | 48191, 731.9 | 35411, 555.9 |
| check_drift_ps | -0.31 | 1.79 |
| check_start_error_ps (planned 200) | 199.7 | 197.8 |
| oscillator cycles per feedback cycle | 32 to 32 over 11 periods | 32 to 32 over 11 periods |
| first, last, free, pulled (ps) | 199.75, 82.71, 196.69, -113.98 | 197.79, 91.56, 215.69, -124.12 |
| power (mW) | 23.589 | 23.587 |
| locked | 1 | 1 |

The ten-cycle check takes 27% fewer time points. In the bench the lift run and the ten-cycle run took 9.3 minutes of wall time and the settling run with its pre-run 8.5, both started at the same moment, so the check still ends last, by under a minute. The oscillator runs gave the same band, trim, Kvco and `cvar_pf` as the bench at a1f1906 on the same host, which was stopped once its ten-cycle deck had been written. The settling run and the model comparison are untouched by the change and gave `model_error_pct` 1.62. The bench took 3084 s of CPU (`run_cpu_s`) on the loaded cores. ss_hot, ff_cold and CI were not run.

## Characterisation for the step alone

The loop bench's model step takes its band, trim, tuning table and varactor capacitance from the bench's own oscillator runs, so the band table and `cvar_f` of the characterisation went unused, and the oscillator bench's 48 transients repeated oscillator runs the bench had already made. The characterisation now runs in its `step` mode without the oscillator bench, and `samdip-model step` reads a parameter file without the oscillator's part when it is given all four. On the clean-clone records at 365110a (tt, `benches/model/characterise.sh step` on that run's header and netlist, `taskset -c 0,1`), it took 263 s of CPU against about 650 s, wrote the same parameters but the oscillator's, and the step compared with the settling run gave the same `model_error_pct`, 1.62. The pump bench inside it also leaves out the noise deck and all detector cases but the two that give the reset pulse (see the note on the pump bench's CPU).

## Band search by bracketing, and no oscillator deck in the characterisation

The band search ran all 16 bands at 0.47 VDD, although it keeps only the band either side of 3.2 GHz. It now brackets, as the pump bench does, from the function both benches source (`benches/bracket.sh`). Bands 3 and 12 predict the crossing, and the pair either side of it is measured and confirmed, moving one band at a time where the prediction missed. Each band is one 16 ns deck on the bench's own oscillator deck, and the decks of each step run side by side. The rule is that of BAND, and the frequency falls with the code, so the pick is the one the full search gives. The function fails when two measured bands break that order. The bench prints `band_runs`.

The pump bench inside the characterisation made its own band search, preset runs, Kvco pair and tuning-table pair, which fed only its own band and trim for the pump and charge decks. The loop bench now hands its band and trim to the characterisation (`characterise.sh step BAND TRIM`), which gives them to the pump bench as `PUMP_BAND` and `PUMP_TRIM`. The pump bench checks that both are codes 0 to 15 and that it runs for the model, and then runs no oscillator deck. The characterisation no longer copies a tuning table in its `step` mode. It checks that the pump bench ran the band and trim it was given, and it starts once the bench knows its trim, after the varactor runs, beside the settling and ten-cycle runs. The pump bench under sign-off and the model bench set neither variable, and run as before.

Schematic with the extracted divider, `taskset -c 2,3 signoff sim signoff/samdip.toml loop --corner tt --out /tmp/loopband/run1` at commit 7478bc6, on the 8-core AMD EPYC host shared with other runs (load average 11 to 15), against the clean-clone CI run at 13609d7 (`model_error_pct` and the bench's CPU) and the paused run above (the ten-cycle figures and power), with the CPU of the band search and the pump bench from the runs described below the table:

| Figure | before | after |
|---|---|---|
| band search: bands run, time points | 16, 20,592 | 4 (3, 12, 5, 6), 5,148 |
| band search: CPU (s) | 508.6 | 116.9 |
| band_used, band_freq_ghz | 5, 3.2286 | 5, 3.2286 |
| trim_used | 6 | 6 |
| pump bench in the characterisation: oscillator decks, time points | 10 transients, 12,810 | none |
| pump bench in the characterisation: CPU (s) | 274.5, of which 114.8 in its oscillator decks | 116.9 |
| model_error_pct (phase step, frequency step) | 1.62 | 1.62 (1.36, 1.62) |
| ten-cycle run: first, last, free, pulled (ps) | 199.747, 82.710, 196.687, -113.977 | the same |
| ten-cycle run: cycles per feedback cycle | 32 to 32 over 11 periods | the same |
| power_mw | 23.589 | 23.589 |
| locked | 1 | 1 |
| bench in all, user CPU (s) | 2621 (CI, 8 cores busy) | 2846 (33.2 minutes) |

The band search's before and after were run on the same two cores in turn while the bench ran beside them, from the decks the bench wrote: the four decks of four bands of the old search and the four single-band decks of the new one. Every band takes 1287 time points in either form, and the old search gave the same frequencies for the four bands both measured and picked band 5 as well. The pump bench's before is the bench of a1f1906 with `PUMP_FOR=model` on the same header and netlist, run on the same cores while the loop bench ran. It picked band 5 and trim 6 itself, and its current, filter and static-phase decks are identical to those the characterisation ran with the given band and trim, and so are their figures. Its CPU outside the oscillator decks (160 s against 115 s) differs with the load alone. The pump bench's own path, run the same way with the change, wrote the same decks and figures as at a1f1906.

Counted in time points, the cut is 15,444 of the loop's oscillator points and the pump's 12,810 at each corner. At the load of these runs that was 392 s of CPU for the band search and 115 s for the pump's oscillator decks. At the rate of the run by deck at a1c524d above (254 s for 16 bands), the band search alone saves about 190 s a corner. The bench's total moves with the load by more than that, so this one run does not show the saving in the total. The model bench at tt with the change (`taskset -c 2,3 signoff sim signoff/samdip.toml model --corner tt` at b67654b, same host, 13.4 minutes and 1531 s of user CPU) gave band 5, trim 6, far window 440 ps, `bw_mhz` 2.2531, `peaking_db` 0.9416, `acq_bw_mhz` 4.4010, `lock_time_us` 3.295, `dual_speedup_pct` 7.05 (its row missed, as before) and `jitter_ps` 0.549 (an estimate), and its pump bench printed the same figures and tuning table as the pump bench of a1f1906. We ran tt only. ss_hot, ff_cold, `make loop-whole`, the behavioural runs under `bench/` and CI were not run. Where the pump bench's own search would pick another band or trim than the loop bench, the characterisation's pump and charge decks now run on the loop's, and its parameters can move at that corner. The recorded runs at ff_cold show band 8 in the pump bench and band 9 in the loop bench, from different commits, so ff_cold is the corner to check first.

## Shorter tuning runs, taken back

We tried tuning runs of 24 ns, measured over 14 to 24 ns, against 70 ns and 60 to 70 ns. They moved `model_error_pct` at tt from 1.62 to 1.68, so the bench keeps 70 ns. The oscillator has settled from its start-up by 14 ns, and what creeps on after that moved the frequency by 4 to 7 ppm at tt, 11 ppm at ss_hot and 20 ppm at ff_cold (see the note on the length of the tuning runs). A step of vctrl within one run was not taken, since C1 would hold vctrl 6 to 11 mV off each new level for about a microsecond, and the run would be no shorter.

| Tuning runs at tt | Before | After |
|---|---|---|
| simulated | 5 x 70 ns | 5 x 24 ns |
| time points | 56,130 (11,226 a deck) | 19,330 (3,866 a deck) |
| CPU, one deck at a time on one core, load average 10 to 14 (s) | 475 (87 to 106 a deck) | not run alone |

The time points are counted by ngspice, and up to 24 ns both lengths step through the same ones. At the same cost per point the five runs take about 122 s of the 354 s in the table by deck above, which saves about 230 s at each corner and 700 s in CI's three.

The loop bench at tt with the shorter runs (`taskset -c 6 signoff sim signoff/samdip.toml loop --corner tt` at commit 826dfe6, schematic with the extracted divider, every deck of the bench on one core of the shared 8-core host) gave the figures below. The before column takes the trim, the preset and the start voltage from the 70 ns table of the note by the bench's own arithmetic, and `cvar_pf` from the bench's two varactor decks run by hand at that start voltage. Its other figures are the last recorded ones at tt, from the paused ten-cycle run at aa5fdc8 and the model comparison at 365110a, since the bench at the parent commit was not run.

| Figure | Before | After |
|---|---|---|
| band, trim, ACQ preset | 5, 6, low | 5, 6, low |
| `kcal_kvco_mhz_per_v` | 169.86 | 169.85 |
| varactor level (VDD), `check_start_vctrl_v` | 0.3753, 0.675540 | 0.3754, 0.675720 |
| `cvar_pf` | 0.8645 | 0.8661 |
| `locked` | 1 | 1 |
| `power_mw` | 23.589 | 23.590 |
| `model_error_pct` | 1.62 (1.6215 by hand) | 1.68 (1.6793) |
| ten-cycle run: first, last, pulled (ps) | 199.75, 82.71, -113.98 | 200.08, 82.59, -114.09 |
| bench, `run_cpu_s`, wall time | | 3230 s, 55 min |

On one core every deck of the bench shares the core with the others, and a time point cost about twice what it costs alone (the settling run took 1346 s for 205,377 points, against 423 to 529 s in the runs above). The band search took 18 minutes of the 55 and the tuning runs 5.5.

The by-hand figure repeats the settling run and the model step with the 70 ns table and its `cvar_pf` on this run's characterisation (205,531 time points, 518 s alone on the core). It gave `model_error_pct` 1.6215 (phase step 1.361%, frequency step 1.622%), the same as at 365110a, against 1.6793 (1.374% and 1.679%) with the 24 ns table. The settling run's mean and wander moved from -34.40 and 4.80 ps to -34.48 and 4.63 ps. The shorter runs were therefore taken back.
