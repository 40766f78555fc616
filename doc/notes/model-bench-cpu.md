# CPU time of the model bench

The model bench characterises the blocks at its corner and then runs the loop model. `benches/model/characterise.sh` runs the oscillator, detector-pump and divide-by-16 benches, the far deck and the charge deck. At tt and ss_hot the jitter sources (`benches/jitter.sh`) run as well, since the jitter rows hold there. The fault on C1 of the loop filter reruns the whole bench at all three corners, so its cost is the bench's own.

## What changed

- The jitter sources no longer search for a band. They run on the pump bench's `band_used` and take the step of their pushing runs from the pump bench's tuning table at 0.85 V, so the bisection's 4 to 6 oscillator transients are gone.
- The sources now start when the pump bench ends, in the pump bench's lane, while the oscillator bench, the divide-by-16 bench and the far deck go on beside them. The bench runs at most three ngspice at once, as before.
- The standalone oscillator and pump benches are unchanged and print the same figures.

The oscillator still runs in three places in the bench, but no run repeats another. The oscillator bench runs every band at 0.5, 0.85 and 1.2 V without the divider's load, the pump bench runs its band search and tuning table at the presets with the divider's load, and the sources run the pushing and ISF transients at 200 steps a cycle with the divider and its buffers. Taking the pump bench's band search from the oscillator bench's table would save one 16 s deck a corner but make the pump bench wait for the oscillator bench, about 5 minutes of wall time.

## CPU by deck

ngspice user CPU seconds from each deck's `.cpu` file. Schematic, with the extracted divider. Runs of `taskset -c 6,7 signoff sim signoff/samdip.toml model --corner C --out build/model_{before,after}_C` on an AMD EPYC host with 8 cores, of which the runs had cores 6 and 7, shared with other runs on the other cores. "Before" is the branch at a1c524d, "after" this change.

| Deck | tt before | tt after | ss_hot after | ff_cold before |
|---|---|---|---|---|
| oscillator bench, 16 bands at three levels | 279.5 | 249.9 | 285.8 | 247.9 |
| oscillator bench, pushing and control capacitance | 43.0 | 53.2 | 60.5 | 40.6 |
| oscillator bench, tail noise | 0.7 | 0.8 | 0.8 | 0.8 |
| pump bench, band search, first pair | 16.5 | 14.5 | 20.3 | 15.8 |
| pump bench, band search, pair about 3.2 GHz | 16.3 | 14.6 | 10.4 | 15.8 |
| pump bench, presets | 17.0 | 14.4 | 19.1 | 16.0 |
| pump bench, Kvco at the search point | 16.6 | 14.9 | 16.0 | 15.7 |
| pump bench, tuning table about lock | 17.9 | 14.9 | 16.8 | 15.5 |
| pump bench, currents | 4.1 | 3.6 | 4.7 | 3.8 |
| pump bench, filter | 0.2 | 0.2 | 0.2 | 0.2 |
| pump bench, static phase at 0.5 V | 23.0 | 18.2 | 22.8 | 19.0 |
| pump bench, static phase at 0.85 V | 21.5 | 18.1 | 20.0 | 18.6 |
| pump bench, static phase at 1.2 V | 20.4 | 18.8 | 21.4 | 19.5 |
| pump bench, noise | 0.8 | 0.7 | 0.4 | 0.8 |
| pump bench, seven detector cases | 83.1 | 78.4 | 80.6 | 80.8 |
| divide-by-16 bench at 1.6 GHz | 13.9 | 14.2 | 14.0 | 13.5 |
| divide-by-16 bench at 2 GHz | 5.7 | 6.2 | 5.4 | 5.5 |
| jitter sources, band bisection | 31.8 | n/a | n/a | n/a |
| jitter sources, pushing | 63.2 | 58.7 | 59.2 | n/a |
| jitter sources, ISF | 454.5 | 460.0 | 480.7 | n/a |
| jitter sources, core noise | n/a | 11.5 | 9.2 | n/a |
| jitter sources, tail noise | n/a | 1.0 | 1.0 | n/a |
| jitter sources, reset pulse | n/a | 12.2 | 12.6 | n/a |
| jitter sources, pump noise | n/a | 0.7 | 0.5 | n/a |
| jitter sources, buffers | n/a | 0.3 | 0.3 | n/a |
| jitter sources, divider | n/a | 7.5 | 7.2 | n/a |
| whole bench, user CPU and wall (`/usr/bin/time -v`) | 1187 s, 10:14.13 | 1149 s, 13:03.98 | 1233 s, 19:26.53 | 587 s, 5:11.99 |

The pump bench's second band-search deck is `osc-band5-6` at tt, `osc-band4` at ss_hot and `osc-band8-9` at ff_cold. The far and charge decks print no CPU figure and are included only in the whole bench's time. The before run at tt lost its last six source decks (core to divider) to a script edited while it ran, so its whole-bench time lacks about 33 s, their time in the after run. The ss_hot run shared the two cores with the tt after run for most of its time, and the per-deck seconds vary by about 5% between runs of the same deck.

## Result

The bench saves the bisection, 32 s at tt, and nothing else, which is about 3% of the bench at tt and under 2% of the fault's rerun at three corners. The ISF's two transients (455 s at tt) and the oscillator bench's band sweep (280 to 300 s) are most of the bench, and both are untouched, since shortening either moves figures. The sources now wait for the pump bench (about 4 minutes), so the bench's wall time at tt and ss_hot grows by about that much when it has cores to spare, as in CI on 8 cores. On a host of 2 cores the CPU time decides, and that fell.

## Figures

The characterisation and loop-model figures at tt are the same before and after to the printed digit: band 5, trim 6, far window 440 ps, `bw_mhz` 2.2529, `peaking_db` 0.9417, `acq_bw_mhz` 4.4007, `lock_time_us` 3.295, `dual_speedup_pct` 7.05 (its stretch row missed, as before). The jitter sources moved to band 5, the band the loop locks on, from band 6, which their own search picked. The before run lost its jitter figures, so the band-6 column is the recorded run in the document on the jitter sources.

| Figure, model bench at tt (estimates) | band 6, recorded run | band 5, after |
|---|---|---|
| source frequency at 0.85 V (GHz) | 3.2077 | 3.2334 |
| `isf_rms` | 0.802 | 0.806 |
| `pn_1mhz_dbc_core`, `pn_1mhz_dbc_tail` | −119.7, −117.9 | −119.7, −117.7 |
| pushing (kHz/µA) | −36.2 | −37.0 |
| `jitter_ps` | 0.504 | 0.549 |
| `jitter_pump_ps`, `jitter_tail_ps`, `jitter_core_ps` | 0.451, 0.146, 0.082 | 0.491, 0.161, 0.086 |
| `jitter_r1_ps` | 0.146 | 0.157 |
| `pn_1mhz_dbc` | −107.8 | −106.8 |

The jitter at tt rose by 0.045 ps, mostly in the pump's and R1's shares, which the loop model shapes with the corner's parameters. The recorded run was made at an earlier commit with that time's parameter files, so not all of the change need be the band. The row of 1.5 ps and its stretch of 1.2 ps still hold with a wide margin.

At ss_hot (after run only, no before run was made) the sources run on band 3, the loop's band, against band 4 in the recorded run. `jitter_ps` is 0.572 ps against 0.443 ps recorded, with the pump's share 0.513 against 0.330 ps, core and tail −119.2 and −117.1 dBc/Hz at 1 MHz, pushing −38.1 kHz/µA and `isf_rms` 0.830. The loop-model rows at ss_hot hold (`bw_mhz` 2.513, `peaking_db` 0.729, `acq_bw_mhz` 4.643, `lock_time_us` 4.495). The model bench at ff_cold was not rerun after the change, since it runs no sources and only the order of its benches changed.

## The fault on C1

The fault halves C1 and must fail the peaking row, whose figure only the model bench prints, so it stays aimed at that row and reruns the model bench at three corners. No shorter bench prints a figure that a row of the model judges. The pump bench prints `c1_pf`, but no row holds it, and the spur and static phase rows do not move with C1. The patch applied to a copy of this branch, `signoff sim signoff/samdip.toml model --corner ff_cold`, gave `c1_pf` 15.6 pF, `peaking_db` 2.295 against 1.219 clean, and the peaking row missed (schematic, loop model). Its cost is the bench's own, about 590 s at ff_cold and 1,150 to 1,230 s at tt and ss_hot, some 50 CPU-minutes in all.

## Oscillator sweep and ISF split into parallel decks

The oscillator bench's band sweep and the jitter sources' ISF were each one long ngspice process, and the fault reruns that wait on them made them the tail of CI. We split both so their parts run side by side.

- The band sweep runs as three decks from the one template, one for each control level (0.5, 0.85 and 1.2 V), each with its 16 bands and their off-switch checks. The four loop-gain runs stay in the 1.2 V deck, behind the same last transient as in the single deck. The bench reads the three logs in the order of the levels, so its tables come out in the old order.
- The ISF runs as a free and a kicked deck from the one template. Both carry the same kick source and so the same breakpoints, and the kicked deck sets the kick scale to 1 in its netlist in place of an `alter`. Only the free deck writes the supply, divider-input and slew records.
- KLU was on in the oscillator bench's band sweep and pushing decks and in the jitter sources' pushing and reset decks for these runs, and is now off in every deck (see the KLU note).

### Runs

All runs were on an AMD EPYC host with 8 cores, with every process of ours on core 7 (`taskset -c 7`) while other runs held the other cores. All figures are from the schematic with the extracted divider. On one core the decks that should run side by side share it, and their user CPU seconds rise against a deck running alone, by about 15% with the three band decks and by up to 1.8 times with four or five decks at once in the model bench. The wall times below therefore show no gain, and the gain on a host with free cores is an estimate from the single deck's timing.

| Run | Deck CPU seconds | Bench user CPU, wall |
|---|---|---|
| oscillator bench before, `signoff sim signoff/samdip.toml vco --corner tt --out build/v_tt_main` at 45a9f08 | band sweep 331.5, pushing 61.4, tail noise 1.0 | 397 s, 6:40.70 |
| oscillator bench after, `signoff sim signoff/samdip.toml vco --corner tt --out build/v_tt` | band sweep 129.3, 125.7 and 125.6, pushing 46.4, tail noise 0.8 | 431 s, 8:48.93 |
| model bench after at 4f2c702 (KLU in the ISF decks), `signoff sim signoff/samdip.toml model --corner tt --out build/m_tt` | band sweep 210.7, 211.5 and 214.9, ISF free 401.0 and kicked 399.9 | 2253 s, 40:10.96 |
| clean-clone CI model bench at tt, before | band sweep 348.1, ISF 465.5 | not recorded here |

In the single deck before, the three levels took about 97, 108 and 129 s of wall (0.5, 0.85 and 1.2 V with the loop-gain runs), read from the times of its waveform files. On three free cores the sweep should therefore take about 130 s of wall against 330 s, and the ISF about 235 s against 465 s on two. These are estimates, since no run here had the cores.

A short check of the solver on the first three bands at 0.5 V, both decks at once on core 7 beside the model bench, took 28.3 s with KLU and 29.5 s with the default solver, with the same records to the last digit. The rise in CPU seconds of the split decks is therefore the shared core and not KLU, and KLU took the pushing deck from 61.4 to 46.4 s.

### Figures

The oscillator bench's records (`RUN`, `OFF` and `GAIN` lines) and its band table in the model bench at tt are the same as in the clean-clone CI run to the last digit, and so is every figure it prints except its CPU seconds. The oscillator bench on its own at tt printed the same figures before and after, every one but `ngspice_cpu_s`, and its records, band table, pushing, capacitance and tail-noise tables are the same files byte for byte. Its longer wall time on one core is the three band decks sharing it, and the two ISF decks of the check below, which ran beside it at the lowest priority for its last five minutes, took at most about 25 s of CPU each in that time.

With KLU in the ISF decks, the free run's waveform differed from the clean-clone run from its first saved point, by about 1e-8 in relative terms. `isf_rms` came out 0.805555208 against 0.805545158, `jitter_ps` 0.549436682 against 0.549436517, `jitter_core_ps` 0.0855829714 against 0.0855819099 and `pn_1mhz_dbc` -106.844701 against -106.844704. The jitter rows still hold, but the figures are not the same to the printed digit, so the ISF decks stay on the default solver. With KLU the pushing records were the same to the last digit, and the reset pulse and the other source figures the same to the printed digit. We then ran the two decks of that model bench at tt again without KLU, side by side on core 7 (ngspice at the lowest priority, 419.9 and 421.4 s of CPU, 18:51 of wall, shared at first with the oscillator bench after run). Their free and kicked waveform files are the same byte for byte as the clean-clone run's single deck, and so are the supply, divider-input and slew records and the output of `samdip-measure isf` on them (`isf_rms` 0.805545158). The rest of the model bench was not rerun with this final version of the ISF decks.

### Band sweep back in one deck

In the clean-clone run of `.ci/run` at 13609d7 on the 8-core host, the three band decks took 450 s of CPU in each run of the oscillator bench (1349 s over three corners) and 457 to 474 s in each model bench's characterisation, against 267 to 310 s for the single deck in the clean-clone run at 365110a. With the bench and its fault, the model bench and its fault, that is about 12 runs and some 30 CPU-minutes more, where the CI budget of DR20 is CPU. The band sweep is therefore one deck again, as before the split, and KLU is out of every deck (see the KLU note). The ISF keeps its two decks, which add one netlist read to each run.

## Without the oscillator bench

The loop model in the model bench runs on the pump bench's band with that bench's tuning table of it (`--tuning` and `--band` to `linear`, `lock` and `jitter`), and none of the three leaves that band, so the oscillator bench's 16-band table went unused there. Of that bench only `cvar_f` was still read, from its pushing deck on another band at 0.85 V. The characterisation no longer runs the oscillator bench. In its place the pump bench's lane runs the loop bench's held and stepped varactor decks on the pump bench's band at its `tuning_lock_v` (see the note on the varactors of the operating band), and the parameter file carries `cvar_f` without the band table. `make model-params` runs the oscillator bench beside the model bench and adds the table, which the logic bench's cold starts need. The lock cases needed band 8's curve for their first 5 ns, which the model no longer takes (see the note on the lock cases and the band register's reset code).

### Runs

`taskset -c 0,1 signoff sim signoff/samdip.toml model --corner C --out /tmp/model_cut/{before,after}_C`, before at a1f1906 in a throw-away worktree and after on this branch. Schematic characterisation with the extracted divider, loop model. The host is the 8-core AMD EPYC, shared with other runs (load average 8 to 16), and the runs had cores 0 and 1. The after runs at ff_cold and tt overlapped each other for about 4 minutes, and the tt run shared the two cores with the fault run below for most of its jitter sources, so their CPU per time point is higher than alone. CPU is ngspice user seconds from each deck's `.cpu` file, and `run_cpu_s` for a whole bench.

| Deck or bench | ff_cold before | ff_cold after | tt before | tt after |
|---|---|---|---|---|
| oscillator bench, 16 bands at three levels | 322.9 | n/a | 326.9 | n/a |
| oscillator bench, pushing and control capacitance | 55.3 | n/a | 52.9 | n/a |
| oscillator bench, tail noise | 0.9 | n/a | 0.9 | n/a |
| varactor runs, stepped and held | n/a | 53.2 + 45.4 | n/a | 89.1 in all |
| pump bench, `run_cpu_s` | 212.0 | 240.9 | 202.9 | 242.7 |
| divide-by-16 bench, `run_cpu_s` | 22.5 | 26.9 | 28.0 | 31.0 |
| jitter sources, ISF free and kicked | n/a | n/a | 305.5 + 301.9 | 437.4 + 443.2 |
| jitter sources, `jitter_cpu_s` | n/a | n/a | 735.0 | 1045.3 |
| whole bench, `run_cpu_s` | 692.2 | 441.3 | 1434.1 | 1499.2 |
| whole bench, wall | 6:39 | 7:22 | 12:27 | 19:08 |

The varactor pair runs 8,373 transient time points at ff_cold and 8,372 at tt, both runs together. The oscillator bench's decks print no time points, and their records hold 58,364 rows (band sweep) and 11,569 rows (pushing) from 6 ns on at ff_cold, about half of each run. Every other deck is the same before and after. The pump, divide-by-16 and jitter-source records have the same row counts, and the sources table is the same file, so the ISF's 880 s against 607 s at tt is the load and not the change.

### Result

The bench drops 379 to 381 s of oscillator bench for 89 to 99 s of varactor runs, about 290 s a run, or some 29 CPU-minutes over the six runs in CI (three corners, clean and under the fault on C1). At ff_cold, which runs no sources, that took the bench from 692 to 441 s. At tt the saving was hidden by the shared cores in the ISF decks. The varactor runs wait for the pump bench, so the bench at ff_cold now runs one deck at a time and no longer gains from a second free core. Its wall time was 7:22 against 6:39, with the tt run on the same cores for part of it. At tt and ss_hot the jitter sources set the wall time.

### Figures

Loop model on the schematic characterisation (extracted divider), from the runs above. Jitter and phase noise are estimates.

| Figure | ff_cold before | ff_cold after | tt before | tt after |
|---|---|---|---|---|
| `cvar_pf` (band, vctrl) | 0.9272 (9, 0.85 V) | 0.9515 (8, 0.7462 V) | 0.7967 (6, 0.85 V) | 0.8630 (5, 0.6784 V) |
| `bw_mhz` | 2.1538 | 2.1567 | 2.2531 | 2.2603 |
| `peaking_db` | 1.2190 | 1.2239 | 0.9417 | 0.9536 |
| `acq_bw_mhz` | 4.2934 | 4.2872 | 4.4010 | 4.3706 |
| `acq_peaking_db` | 0.8316 | 0.8426 | 0.7919 | 0.8598 |
| `lock_time_us` | 2.635 | 2.635 | 3.295 | 3.225 |
| `lock_time_single_us` | 2.555 | 2.555 | 3.545 | 3.485 |
| `dual_speedup_pct` | −3.13 | −3.13 | 7.05 | 7.46 |
| `jitter_ps` | n/a | n/a | 0.5494 | 0.5498 |
| `jitter_pump_ps`, `jitter_tail_ps`, `jitter_core_ps` | n/a | n/a | 0.4915, 0.1607, 0.0856 | 0.4915, 0.1613, 0.0861 |
| `jitter_r1_ps`, `jitter_output_buffer_ps` | n/a | n/a | 0.1573, 0.0441 | 0.1573, 0.0441 |
| `jitter_feedback_buffer_ps`, `jitter_divider_ps` | n/a | n/a | 0.02164, 0.00706 | 0.02163, 0.00706 |
| `pn_1mhz_dbc` | n/a | n/a | −106.84 | −106.80 |

The far window, band, trim, `ip_ua`, `vctrl_lock_v`, `kvco_mhz_per_v` and `loop_gain_per_us` are the same to the printed digit, and so is every parameter but `cvar_f`. The operating band's varactors are larger than the centre band's at 0.85 V, by 3% at ff_cold and 8% at tt, so C2' grows and the peaking rises by 0.005 dB at ff_cold and 0.012 dB at tt, with 0.28 and 0.55 dB left to the row's 1.5 dB. `jitter_ps` at tt rises by 0.0003 ps. The lock figures at tt move with the lock cases' start on the written band alone: the new model on the before run's parameters gives 3.225, 3.485 and 7.46, the same as after, and the old model gives the before figures on them. The before run's `params.txt` with the after run's `cvar_f` gives the after run's linear figures to the printed digit at both corners, and its lock and jitter figures at tt.

At ss_hot only the after run was made (`--corner ss_hot`, 997 s of CPU in all, 59.0 s for the varactor pair with 8,372 time points, 11:15 of wall, with two logic bench runs beside it for its last two minutes). The oscillator bench at a1f1906 was run alone there (`signoff sim signoff/samdip.toml vco --corner ss_hot`, 422 s of CPU) for its band table and `cvar_f`, and the old model on the after run's parameters with those gives the before figures below. The centre band is the operating band at ss_hot (band 3), so only the voltage differs.

| Figure at ss_hot | Before, centre band at 0.85 V | After, band 3 at 0.7188 V |
|---|---|---|
| `cvar_pf` | 0.7327 | 0.7601 |
| `bw_mhz`, `peaking_db` | 2.5147, 0.7290 | 2.5152, 0.7342 |
| `acq_bw_mhz`, `acq_peaking_db` | 4.6451, 1.1628 | 4.6253, 1.2068 |
| `lock_time_us`, `lock_time_single_us`, `dual_speedup_pct` | 4.495, 4.755, 5.47 | 4.465, 4.725, 5.50 |
| `jitter_ps`, `jitter_pump_ps` (estimates) | 0.5719, 0.5131 | 0.5721, 0.5131 |
| `pn_1mhz_dbc` (estimate) | −106.64 | −106.63 |

### The fault on C1

`tests/faults/lf_half_c1.patch` applied to a copy of this branch, `taskset -c 0,1 signoff sim signoff/samdip.toml model --corner ff_cold` there, gave `c1_pf` 15.57 pF, `cvar_pf` 0.9515, `peaking_db` 2.308 and a missed peaking row (schematic, loop model). The same parameters with the old `cvar_f` of 0.9272 pF give 2.296 dB. The run took 457 s of CPU.
