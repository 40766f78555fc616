# CPU time of the pump bench

The pump bench runs 23 times in sign-off, at tt, ss_hot and ff_cold and in 20 mismatch samples at tt, and once more inside every characterisation of the model and loop benches. Each run searched the band, set the presets and the trim, measured the currents, the filter and the static phase, and then ran the Kvco deck for the spur, the tuning table, the noise deck and all fourteen detector cases. The detector cases alone were about half of the bench.

## What changed

- A mismatch sample runs what the static phase needs and nothing after it. The sample rows judge only `static_phase_ps`, so the Kvco deck, the tuning table, the noise deck and the detector cases are left out. The bench reads `MC_MM_SWITCH` from the simulation header and stops with an error if the header sets it to neither 0 nor 1. It prints `mismatch_sample = 1` in a sample and 0 at a corner, and says on stderr what it left out.
- A sample's current deck holds UP at the operating trim at 0.5, 0.85 and 1.2 V and nothing else, 1.2 us of transient against 5.2 us, since `pump_gain_g` reads those three currents and no sample row reads the trim sweep, the UP less DN figures, the leakage or the filter. The filter deck is left out, and `current_settle_pct` then covers the three states.
- With `PUMP_FOR=model` the bench runs for the model's characterisation. It keeps the Kvco deck and the tuning table, which give the band's finer curve, and it runs only the two lock decks of the detector cases, which give `reset_ps`. The noise deck and the other twelve cases are left out. Any other value of `PUMP_FOR` is refused. The characterisation sets it for the pump bench alone.
- The detector cases take the argument `lock` for the two lock decks alone, with `reset_ps`, `far_lock` and `dual_switch_glitch`.
- The standalone bench at a corner runs every deck as before. Its figures are the same to the printed digit, and `dual_switch_glitch` now prints beside the other lock figures.

## CPU by run

ngspice user CPU seconds as the bench prints them in `bench_cpu_s` and `pfd_cpu_s`. Schematic netlists. The runs were `taskset -c 0,1 signoff sim signoff/samdip.toml pump --corner tt --out build/p_tt` on an AMD EPYC host with 8 cores, with the runs on cores 0 and 1 and other runs on the other cores. "Before" is main at 45a9f08, run from a copy of its tree without `--samples`, which starts all 20 samples, and stopped once tt and sample 1 had ended. "After" is this change with `--samples 2`, the smallest count. Each run had two benches going at once on its two cores.

| Run | Before, bench | Before, detector cases | After, bench | After, detector cases |
|---|---|---|---|---|
| pump at tt | 444.8 | 255.5 | 347.6 | 186.8 |
| pump at tt, sample 1 | 454.7 | 258.8 | 133.3 | none |
| pump at tt, sample 2 | not run | not run | 120.2 | none |
| pump bench in the model bench at ff_cold | 363.3 | 195.5 | 226.9 | 39.7 |

The tt run does the same work before and after, so its drop from 445 s to 348 s is the load on the host and not the change. The same deck varies by up to 30% between these runs. The model bench ran as `taskset -c 0,1 signoff sim signoff/samdip.toml model --corner ff_cold --out build/m_ff`, before and after on the same host. The whole model bench took 818 s of user CPU before and 707 s after (`/usr/bin/time -v`, 7:41 and 6:40 wall), with the oscillator bench at 362 s and 382 s of it.

## Current deck in a sample

The smaller current deck saves about 3 s of a sample's 130 to 142 s. We ran samples 1 and 2 at tt before (a1f1906) and after (8bd20cc) as `taskset -c 7 signoff sim signoff/samdip.toml pump --corner tt --samples 2 -j 1`, schematic netlists, on the 8-core host at a load average of 9 to 16.

| Sample at tt | 1, before | 1, after | 2, before | 2, after |
|---|---|---|---|---|
| static_phase_ps | 28.55 | 28.55 | 19.50 | 19.50 |
| pump_gain_g | 1.1920 | 1.1922 | 1.2016 | 1.2017 |
| current deck, CPU s | 4.16 | 1.14 | 4.28 | 1.53 |
| filter deck, CPU s | 0.23 | not run | 0.21 | not run |
| bench_cpu_s | 138.3 | 129.9 | 142.2 | 140.0 |

Sample 1's current deck has 5507 time points before and 1250 after (`rusage tranpoints` in a rerun of both decks). The static-phase decks and their records are the same before and after. `pump_gain_g` moves in its fourth decimal, and `pump_gain_g_0v5` of sample 2 from 1.1295 to 1.1294, because UP now follows another history in the deck. `current_settle_pct` falls from 0.067 and 0.074 to 0.002 and 0.006. No row reads these in a sample. The tt run in the same command printed the same figures before and after. Before the change, sample 1 spent 57 s (41%) in the band search and preset oscillator runs, 77 s (56%) in the three static-phase decks and 4.4 s in the current and filter decks, so the oscillator runs and the static-phase decks are where any further cut must come from.

## Expected saving in CI

We take the decks that each run now leaves out from the per-deck times of the clean-clone CI run at tt, where the whole bench took 321 s. A sample leaves out 204 s of it and the characterisation 139 s. Over 20 samples and 9 characterisations this is about 68 and 21 CPU-minutes, about 89 CPU-minutes of the 465 in all. This is an estimate from one corner's deck times and not a CI measurement.

## Figures

The tt run prints the same figures before and after, band 5, trim 6 and `static_phase_ps` 24.46, and they match the clean-clone CI run. Sample 1 gives `static_phase_ps` 28.55 before and after, the value of sample 1 in the clean-clone CI run, and the rows `spur`, `static_phase` and `static_phase_mismatch` are met. The model bench at ff_cold prints the same parameters and loop-model figures before and after, and the same as the clean-clone CI run, in `params.txt`, the tuning table and the charge deck: band 8, trim 6, far window 300 ps, `bw_mhz` 2.15379425, `peaking_db` 1.21900077, `lock_time_us` 2.635 and `dual_speedup_pct` -3.13111546, its row missed as before. The jitter rows are not measured at ff_cold, where the bench runs no jitter sources, as before.
