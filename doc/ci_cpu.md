# CPU of CI

CI runs `.ci/run` on a fresh clone: the build, `make test`, and `signoff run` on `signoff/samdip.toml` and `signoff/samdip_divq.toml`. Almost all of its CPU goes to the spec check and the faults of `samdip`, in which every bench run is a command bench that starts its own ngspice. The design review's DR20 asks for at most 45 minutes on 8 cores and about 240 CPU-minutes, so that a host with 2 cores finishes within 110 minutes, by cutting CPU and not checks.

## CPU by bench, corner and fault

Each bench run now prints `run_cpu_s`, the user and system CPU of every process it waited for, from bash's own count. The table gives it for the clean-clone runs of `.ci/run` on the 8-core AMD EPYC host, each with an empty HOME and `/usr/bin/time -v` on the whole run: at 13609d7 with nothing else running, at c1f7fb1 once pinned to six cores (`taskset -c 2-7`) while for its first 36 minutes a second clean clone ran on the other two, and once on all eight cores with nothing else running. The column before the cuts is the clean-clone run at 365110a, which printed no such figure: for the pump, divider and oscillator benches it is the sum of the decks' `.cpu` files, for the model bench the same sum, which leaves out the loop model itself, and the loop bench is what is left of the whole run's CPU, so it is an estimate.

| Bench or fault | Runs | CPU at 365110a (s) | CPU at 13609d7 (s) | CPU at c1f7fb1, 6 cores shared (s) | CPU at c1f7fb1, 8 cores (s) |
|---|---|---|---|---|---|
| pump, tt / ss_hot / ff_cold | 3 | 321 / 302 / 325 | 399 / 380 / 412 | 387 / 389 / 420 | 443 / 405 / 460 |
| pump, 20 mismatch samples at tt | 20 | 6320 | 2601 (119 to 166 each) | 2957 | 2995 |
| pump, all runs | 23 | 7270 | 3792 | 4153 | 4303 |
| divq, 20 mismatch samples at tt | 20 | 1700 | 1868 | 1263 | 1702 |
| vco, tt / ss_hot / ff_cold | 3 | 310 / 298 / 315 | 1349 in all, split band sweep | 402 / 429 / 433 | 408 / 414 / 458 |
| div16 | 3 | 76 | 81 | 83 | 84 |
| loop, tt / ss_hot / ff_cold | 3 | about 10,100 in all | 2621 / 2499 / 2791 | 2734 / 2599 / 2848 | 1933 / 1814 / 2007 |
| model, tt / ss_hot / ff_cold | 3 | 1374 / 1309 / 805 | 1498 / 1463 / 839 | 1554 / 1535 / 607 | 1029 / 1006 / 431 |
| logic | 1 | | 52 | 49 | 56 |
| fault vco_band_weight, vco at three corners | 3 | 930 | 432 / 428 / 410 | 395 / 400 / 402 | 305 / 300 / 328 |
| fault lf_half_c1, model at three corners | 3 | 3014 | 1509 / 1515 / 745 | 1166 / 1123 / 408 | 883 / 880 / 341 |
| fault ctrl_trim_rounding, logic | 1 | | 61 | 53 | 45 |
| whole run (`/usr/bin/time`, user) | | 27,653 s, 465 min | 24,206 s, 403 min | 22,914 s, 382 min | 19,033 s, 317 min |
| wall time | | 75.7 min | 63.6 min | 74.0 min | 52.6 min |

At 13609d7 the run passed (exit 0, SIGNOFF OPEN for `samdip` with the three flow rows pending and the faults 3 of 3, SIGNOFF PASS for `samdip_divq`). The spec check took 2547 s (42.5 minutes) against 52 minutes at 365110a, and the faults 1091 s against 1252 s.

At c1f7fb1 the run on six cores passed as well (exit 0, the same verdicts). Its spec check took 3191 s and the faults 1056 s, and its CPU per time point was raised by the two-core run beside it, with a load average of up to 23 on the 8 cores. On all 8 cores with nothing else running it took 52.6 minutes and 317 CPU-minutes, of which the spec check took 2106 s (35.1 minutes) and the faults 852 s. The whole run is still 7.6 minutes over the 45 that DR20 asks of 8 cores.

## What was cut

- **Pump bench, mismatch samples.** A sample runs what `static_phase_ps` needs and leaves out the spur, tuning, noise and detector decks, whose figures no row reads there (see the note on the pump bench's CPU). A sample took 119 to 166 s in CI against about 316 s.
- **Characterisation.** Inside the model and loop benches the pump bench leaves out its noise deck and every detector case but the two lock decks that give the reset pulse, 139 s a run. The loop bench's characterisation runs without the oscillator bench, since its step takes the bench's own band, tuning table and varactors: 161 to 170 s of ngspice against about 650 s.
- **Ten-cycle run.** One paused run in place of the pre-run and the run that repeated it: 48,191 time points against 25,620 + 48,188, and 701 s at tt against 429 + 482 s.
- **Tried and taken back.** KLU in the transient decks, after it stopped three decks with an overflow (see the KLU note), and the band sweep as three decks side by side, which cost about 45% more CPU than one deck.
- **Model agreement at ss_hot.** The model's step now runs on the transistor run's compared edge (see the note on the model agreement). This moved `model_error_pct` at ss_hot from 9.76 to 4.51, and is no cut.

The run at 13609d7 still had the split band sweep, about 140 s more in each of its 12 oscillator sweeps. It is one deck again at 760e775, whose oscillator bench at tt gave the same figures as at 365110a with 366 s of CPU on a loaded host, not rerun in CI.

## Second round of cuts

Each cut below was run at one corner before it was merged, and each is counted in ngspice time points, which do not move with the host's load.

| Cut | Time points before | Time points after | Figures |
|---|---|---|---|
| Model bench: no oscillator bench, the varactors measured on the operating band | sweep, pushing and noise decks, about 330 to 380 s a run | one stepped and one held run, 8,373 points, 59 to 99 s | see below |
| Loop bench: band search by bracketing, on the bench's own deck | 16 bands, 20,592 | 4 bands, 5,148 | same band, trim and frequencies at tt |
| Loop bench: the characterisation's pump bench on the loop's band and trim | 10 oscillator transients, 12,810 | none | same pump decks and figures at tt |
| Loop bench: ten-cycle pre-run of 70 ns, vctrl started below C1 by the varactors' lift | 48,191 | 33,791 and a 10 ns lift run of 1,620 | count 32 to 32, loop pulls the error by 124 ps against 114 ps |
| Divider mismatch sample: quadrature deck alone | 14,581 | 9,351 | `quad_error_ps` identical in samples 1 and 2 |
| Pump mismatch sample: current deck at the operating trim alone, no filter deck | 5,507 | 1,250 | `static_phase_ps` identical in samples 1 and 2 |

The model bench's `cvar_f` now comes from the band the loop locks on, at its 3.2 GHz control voltage, in place of the oscillator bench's centre band at 0.85 V. That capacitance is the one the loop sees, and it is larger (0.863 against 0.797 pF at tt, 0.760 against 0.733 at ss_hot, 0.952 against 0.927 at ff_cold). It moved `peaking_db` up by 0.012 dB at tt and 0.005 dB at the other corners, `bw_mhz` up by 0.001 to 0.007 MHz and `jitter_ps` up by 0.0003 ps at tt, every row keeping its margin (peaking at most 1.224 dB against 1.5). The lock cases now run on the written band from the start, where before the model's oscillator ran for the first 5 ns on the reset band's curve, so `lock_time_us` at tt moved from 3.295 to 3.225 us (see the notes on the varactors of the model bench and on the reset band). The fault `lf_half_c1` still fails `peaking`, at 2.31 dB at ff_cold.

Tuning runs of 24 ns in place of 70 ns would have saved about 230 s a corner. They moved `model_error_pct` at tt from 1.62 to 1.68, so they were taken back (see the note on the length of the tuning runs).

Several ngspice decks sharing one core cost 2 to 4 times the CPU per time point of the same deck alone (the settling run took 1,346 s against 518 s alone). On a host with few cores the benches that start decks side by side therefore pay for it in CPU as well as wall time.

## Runs at 02374a1 and fd9651a

Both runs are clean clones of main running `.ci/run` with an empty HOME under `/usr/bin/time -v`, on the 8-core AMD EPYC host with nothing else running but, in the first run's last 8 minutes, one loop bench at tt pinned to three cores.

- At 02374a1 the run took 52.1 minutes and 17,524 s of user CPU (292 CPU-minutes). It ended in SIGNOFF FAIL because the loop bench at tt lost its characterisation's exit status when a later child of its shell took the same pid (see the note on the bench job status). Every other bench and the three faults passed.
- At fd9651a, with that fixed, the run took 41.5 minutes and 15,211 s of user and 152 s of system CPU (256 CPU-minutes), exit 0: SIGNOFF OPEN for `samdip`, with only the three flow rows failing and on the pending list, the faults 3 of 3, and SIGNOFF PASS for `samdip_divq`. The spec check took 1670 s and the faults 656 s.

| Bench or fault | CPU at fd9651a (s) |
|---|---|
| vco, tt / ss_hot / ff_cold | 273 / 265 / 275 |
| pump, tt / ss_hot / ff_cold | 272 / 267 / 281 |
| pump, 20 mismatch samples at tt | 1957 |
| divq, 20 mismatch samples at tt | 1699 |
| div16, tt / ss_hot / ff_cold | 20 / 17 / 23 |
| loop, tt / ss_hot / ff_cold | 1873 / 1776 / 1869 |
| model, tt / ss_hot / ff_cold | 724 / 692 / 313 |
| logic | 46 |
| fault vco_band_weight, vco at three corners | 207 / 204 / 211 |
| fault lf_half_c1, model at three corners | 711 / 727 / 239 |
| fault ctrl_trim_rounding, logic | 48 |

What this round added is small: the model bench's duty sweep (41 lock runs, about 9 s a corner, and again under the fault on C1), 16 new logic-bench cases (the bench's CPU is unchanged within the host's spread), and in `make test` the watchdog's Icarus bench (about 10 s) and the record-end and job-status tests. The benches' CPU is lower than at c1f7fb1 in nearly every row with no cut to explain it (the oscillator bench 265 to 275 s against 408 to 458 s), so most of the difference between the runs is the host, and the figures compare only within one run.

## Run at c2d9640

A clean clone of c2d9640 ran `.ci/run` with an empty HOME under `/usr/bin/time -v` on the 8-core AMD EPYC host. For its first 20 minutes a pump and a divider mismatch run at tt took four of the cores beside it. It took 52.4 minutes and 18,737 s of user and 183 s of system CPU (315 CPU-minutes), exit 0: SIGNOFF OPEN for `samdip` (23 of 26 spec items, only the three flow rows failing and on the pending list, the faults 3 of 3) and SIGNOFF PASS for `samdip_divq`. The spec check took 2137 s and the faults 829 s.

| Bench or fault | CPU at c2d9640 (s) |
|---|---|
| vco, tt / ss_hot / ff_cold | 438 / 447 / 467 |
| pump, tt / ss_hot / ff_cold | 320 / 311 / 325 |
| pump, 20 mismatch samples at tt | 2503 |
| divq, 20 mismatch samples at tt | 1327 |
| div16, tt / ss_hot / ff_cold | 23 / 22 / 20 |
| loop, tt / ss_hot / ff_cold | 2163 / 2089 / 2389 |
| model, tt / ss_hot / ff_cold | 950 / 925 / 395 |
| logic | 57 |
| fault vco_band_weight, vco at three corners | 363 / 357 / 364 |
| fault lf_half_c1, model at three corners | 994 / 923 / 300 |
| fault ctrl_trim_rounding, logic | 54 |

Against fd9651a the run took about 59 CPU-minutes more. The oscillator bench now runs the drift and slow-integrator decks (about 110 s of ngspice a corner), and it runs six times in CI with its fault, so that part is about 11 CPU-minutes. The loop bench holds 27 more MOSFETs in the filter's window comparators and the slow integrator. The rest moves with the host's load: the model bench at tt took 950 s here against 724 s at fd9651a with the same decks apart from the comparators, and the four cores taken by the runs beside it raise the CPU per time point (see above). No cut was made in this round, so `ci_two_cores` stays open and its estimate grows to about 163 minutes at this run's CPU.

## Run at 987a40e

A clean clone of 987a40e ran `.ci/run` with an empty HOME under `/usr/bin/time -v` on the 8-core AMD EPYC host, with nothing else running. It took 59.5 minutes and 21,339 s of user and 216 s of system CPU (359 CPU-minutes), exit 0: SIGNOFF OPEN for `samdip` (26 of 29 spec items, only the three flow rows failing and on the pending list, the faults 3 of 3) and SIGNOFF PASS for `samdip_divq`. The spec check took 2318 s and the faults 1017 s.

| Bench or fault | CPU at 987a40e (s) |
|---|---|
| vco, tt / ss_hot / ff_cold | 425 / 418 / 438 |
| pump, tt / ss_hot / ff_cold | 310 / 300 / 297 |
| pump, 20 mismatch samples at tt | 2521 |
| divq, 20 mismatch samples at tt | 1651 |
| div16, tt / ss_hot / ff_cold | 28 / 23 / 24 |
| loop, tt / ss_hot / ff_cold | 2417 / 2354 / 2648 |
| model, tt / ss_hot / ff_cold | 1300 / 1277 / 444 |
| logic | 152 |
| fault vco_band_weight, vco at three corners | 432 / 427 / 443 |
| fault lf_half_c1, model at three corners | 1121 / 1160 / 354 |
| fault ctrl_trim_rounding, logic | 157 |

Against c2d9640 the run took about 44 CPU-minutes more. The logic bench's six ramps on the measured end files add about 95 s, and the bench runs twice (once under its fault), so about 3 CPU-minutes. The model bench's drift calls take about 0.01 s a corner and the slow path's noise deck 0.3 s. The rest follows the host's load: the loop bench, whose decks did not change, took 250 to 260 s more a corner, and the model bench at tt and ss_hot about 350 s more (its jitter sources took 821 s at tt, against about 670 s in earlier runs). At this run's CPU, `ci_two_cores` needs about 186 minutes on two cores.

A second clean clone, of f18a545 (the same benches, with the logic bench's ramp pairs read from one list), took 63.0 minutes and 21,552 s of user and 227 s of system CPU (363 CPU-minutes), exit 0, with the same verdicts, and left the clone's `git status` clean.

## Two cores

A clean clone of c1f7fb1 ran `.ci/run` pinned to two cores (`taskset -c 0,1`, empty HOME). For its first 30 minutes a loop bench at ff_cold ran on the other six cores, and from then on a second clean clone. In 59 minutes it finished the oscillator bench at three corners, the pump bench's 23 runs and the divider's 20 samples, 6830 s of CPU (oscillator 1318 s, pump 1184 s, pump samples 2808 s, divider samples 1518 s), with both cores busy. It was stopped at 66 minutes in its loop bench, because the rest would have run for about two hours more. The two-core run at f61ec9a had finished the same benches but three divider samples (115 CPU-minutes) in 64 minutes.

At the rate of that run, 1.93 cores busy, the whole CPU of CI on 8 cores at c1f7fb1 (317 CPU-minutes) needs about 164 minutes on two cores, against the 110 that DR20 allows. At fd9651a (256 CPU-minutes) the same rate gives about 133 minutes. No two-core run was made in this round. A two-core run also pays more for each time point where the loop and model benches start several decks side by side, and its faults run four benches on the two cores at once. No clean-clone run on two cores has finished, so each bench's `minutes` stays as it was and `ci_two_cores` stays on the pending list.

## Where the rest must come from

- The loop bench is still the largest part, about 2600 to 2850 s a corner under load. The settling run (about 600 s) and the ten-cycle run (about 700 s, 33,791 time points) are the two runs that judge lock and model agreement. The tuning runs (5 x 70 ns) could be cut to 24 ns only by moving `model_error_pct`.
- The jitter sources (about 670 s at tt and ss_hot, two ISF transients of about 44,000 time points each) run twice in CI, in the model bench and under the fault on C1, since the jitter row's figure is the model bench's own and the fault on `peaking` runs that bench whole.
- The oscillator bench's band sweep now runs in 6 bench runs of CI (the bench and its fault), about 400 s each.
- The pump bench's mismatch samples spend about 56% in the three static-phase decks and 41% in the band search and preset runs.
- CPU per time point rises by 30 to 60% when all cores are busy, and by 2 to 4 times for decks sharing one core, so the cuts counted in time points show less in a loaded run's CPU.

## Flow bench

The flow bench runs the stock OpenROAD flow on `samdip_ctrl` once, with no corner of its own and `NUM_CORES = 3`. At 854c872, `signoff sim signoff/samdip.toml flow --out build/signoff_flow` ran on the 8-core AMD EPYC host, shared with other work (a load average of 0.6 over the minute before it started). The bench printed `run_cpu_s = 489.9`, and `/usr/bin/time -v` over the whole command gave 478.0 s of user and 13.7 s of system CPU (8.2 CPU-minutes) in 4.0 minutes of wall time, so about two of its three cores were busy on average.

| Stage, from the flow's own logs | CPU (s) |
|---|---|
| Detailed routing | 333 |
| Global routing with its timing repair | 88 |
| Clock tree and the repair after it | 7 |
| Synthesis, floorplan, placement, GDS merge and the final report | 44 |

The bench runs once in CI and no fault reruns it, so it adds about 8 CPU-minutes to a run of `.ci/run`, 2% of the 359 CPU-minutes at 987a40e. At c59a0d6, while the logic still missed setup by 5.22 ns, the same bench took 852.1 s (14.2 CPU-minutes in 7.1 minutes), 425 s of it in detailed routing and 128 s in the repair after the clock tree. With the logic meeting timing, repair has little left to do at every stage, and the layout has 2,723 standard cells to route instead of 3,216.
