# CPU of CI

CI runs `.ci/run` on a fresh clone: the build, `make test`, and `signoff run` on `signoff/samdip.toml` and `signoff/samdip_divq.toml`. Almost all of its CPU goes to the spec check and the faults of `samdip`, in which every bench run is a command bench that starts its own ngspice. The design review's DR20 asks for at most 45 minutes on 8 cores and about 240 CPU-minutes, so that a host with 2 cores finishes within 110 minutes, by cutting CPU and not checks.

## CPU by bench, corner and fault

Each bench run now prints `run_cpu_s`, the user and system CPU of every process it waited for, from bash's own count. The table gives it for the clean-clone run of `.ci/run` at 13609d7 on the 8-core AMD EPYC host (empty HOME, nothing else running, `/usr/bin/time -v` on the whole run). The column before the cuts is the clean-clone run at 365110a, which printed no such figure: for the pump, divider and oscillator benches it is the sum of the decks' `.cpu` files, for the model bench the same sum, which leaves out the loop model itself, and the loop bench is what is left of the whole run's CPU, so it is an estimate.

| Bench or fault | Runs | CPU at 365110a (s) | CPU at 13609d7 (s) |
|---|---|---|---|
| pump, tt / ss_hot / ff_cold | 3 | 321 / 302 / 325 | 399 / 380 / 412 |
| pump, 20 mismatch samples at tt | 20 | 6320 | 2601 (119 to 166 each) |
| pump, all runs | 23 | 7270 | 3792 |
| divq, 20 mismatch samples at tt | 20 | 1700 | 1868 |
| vco, tt / ss_hot / ff_cold | 3 | 310 / 298 / 315 | 1349 in all, split band sweep |
| div16 | 3 | 76 | 81 |
| loop, tt / ss_hot / ff_cold | 3 | about 10,100 in all | 2621 / 2499 / 2791 |
| model, tt / ss_hot / ff_cold | 3 | 1374 / 1309 / 805 | 1498 / 1463 / 839 |
| logic | 1 | | 52 |
| fault vco_band_weight, vco at three corners | 3 | 930 | 432 / 428 / 410 |
| fault lf_half_c1, model at three corners | 3 | 3014 | 1509 / 1515 / 745 |
| fault ctrl_trim_rounding, logic | 1 | | 61 |
| whole run (`/usr/bin/time`, user) | | 27,653 s, 465 min | 24,206 s, 403 min |
| wall time | | 75.7 min | 63.6 min |

At 13609d7 the run passed (exit 0, SIGNOFF OPEN for `samdip` with the three flow rows pending and the faults 3 of 3, SIGNOFF PASS for `samdip_divq`). The spec check took 2547 s (42.5 minutes) against 52 minutes at 365110a, and the faults 1091 s against 1252 s.

## What was cut

- **Pump bench, mismatch samples.** A sample runs what `static_phase_ps` needs and leaves out the spur, tuning, noise and detector decks, whose figures no row reads there (see the note on the pump bench's CPU). A sample took 119 to 166 s in CI against about 316 s.
- **Characterisation.** Inside the model and loop benches the pump bench leaves out its noise deck and every detector case but the two lock decks that give the reset pulse, 139 s a run. The loop bench's characterisation runs without the oscillator bench, since its step takes the bench's own band, tuning table and varactors: 161 to 170 s of ngspice against about 650 s.
- **Ten-cycle run.** One paused run in place of the pre-run and the run that repeated it: 48,191 time points against 25,620 + 48,188, and 701 s at tt against 429 + 482 s.
- **Tried and taken back.** KLU in the transient decks, after it stopped three decks with an overflow (see the KLU note), and the band sweep as three decks side by side, which cost about 45% more CPU than one deck.
- **Model agreement at ss_hot.** The model's step now runs on the transistor run's compared edge (see the note on the model agreement). This moved `model_error_pct` at ss_hot from 9.76 to 4.51, and is no cut.

The run at 13609d7 still had the split band sweep, about 140 s more in each of its 12 oscillator sweeps. It is one deck again at 760e775, whose oscillator bench at tt gave the same figures as at 365110a with 366 s of CPU on a loaded host, not rerun in CI.

## Two cores

A clean clone of f61ec9a ran `.ci/run` pinned to two cores (`taskset -c 0,1`, empty HOME) beside a second clean clone on the other six cores. In its first 64 minutes it finished the oscillator bench at three corners, the pump bench's 23 runs and 17 of the divider's 20 samples, 6925 s of CPU, two cores busy throughout. Both runs were stopped there: the divider stopped on KLU in samples 17 and 18 in both, so neither could pass. The two-core run was not repeated.

With the whole CPU of the run at 13609d7, 403 minutes, two cores need at least 202 minutes, well over the 110 that DR20 allows, and 8 cores took 63.6 minutes against 45. Each bench's `minutes` therefore stays as it was, and `ci_two_cores` stays on the pending list.

## Where the rest must come from

- The loop bench is still the largest part, 2500 to 2800 s a corner: its own oscillator runs, the settling run (521 to 607 s) and the ten-cycle run (643 to 701 s).
- The jitter sources (about 670 s at tt and ss_hot) run twice in CI, in the model bench and under the fault on C1, since the jitter row's figure is the model bench's own.
- The oscillator bench's band sweep runs in 15 bench runs of CI (the bench, its fault, the model bench and its fault).
- CPU per time point rises by 30 to 60% when all 8 cores are busy against a run with cores to spare, so the per-deck figures of the CPU notes, taken on quieter cores, add up to less than CI.
