# KLU solver in the transient decks

ngspice-45 on this machine builds with KLU, but a deck without a solver option runs on SPARSE 1.3. We set `klu` on every transient deck but the noise decks to cut CPU for the CI budget of the design review, DR20, and then took it out of every deck again. The decks run on SPARSE as before.

## Failures

- The divide-by-16 bench's 1.6 GHz deck stopped with `Error: 3.84893e+283, 2 out of range for ^` when it ran on the whole netlist of the loop bench's characterisation at tt, where the same deck on SPARSE gives the figures of the clean-clone run.
- In a clean-clone run of `.ci/run` at f61ec9a, the divider bench stopped the same way in 2 of its 20 mismatch samples: sample 17 in its quadrature deck (`6.44033e+181, 2 out of range for ^`) and sample 18 in its range deck (`1.3562e+215`). Both happened again in a second clean clone run beside it, so the failure repeats, and `quad_spacing` had no value for those samples. On SPARSE these samples ran in every earlier CI run.

A solver under which a kit model's power function overflows on some decks and not on others would turn a later change into a failed run for no reason in the design, for a saving of about 10% on the longer decks. We keep SPARSE. The figures below are from the runs that measured the saving.

## Solver

Every run below is at tt on the schematic (the divider from its extracted layout, as sign-off takes it), on an AMD EPYC host with 8 cores (`nproc`, `lscpu`). "Before" is the branch point 45a9f08 in a clean worktree, "after" is this change. Each pair ran side by side, one on core 5 and one on core 6, while other runs filled the remaining cores. The figures are ngspice user CPU seconds from each deck's `.cpu` file, or from `/usr/bin/time` for the runs by hand.

| Run | Decks | CPU before (s) | CPU after (s) |
|---|---|---|---|
| `signoff sim signoff/samdip.toml div16 --corner tt` | 1.6 GHz and 2 GHz | 16.9 + 6.7 | 14.4 + 5.9 |
| `signoff sim -j 1 --samples 0 signoff/samdip.toml pump --corner tt` | pump decks (`cpu_seconds`) | 190.5 | 182.9 |
| same run | 13 detector cases (`pfd_cpu_s`) | 261.8 | 258.2 |
| pump bench's static phase deck at 0.85 V by hand, twice, cores swapped | static phase | 24.8, 26.8 | 23.9, 24.3 |
| `signoff sim -j 1 --samples 2 signoff/samdip.toml divq --corner tt` | sample 1, quadrature and range | 92.2 + 25.9 | 47.7 + 23.1 |
| same run | sample 2, quadrature and range | 54.2 + 28.8 | 82.7 + 23.5 |
| divider sample 1 quadrature deck by hand, twice, cores swapped | quadrature | 90.1, 74.6 | 68.1, 69.8 |
| clean-clone loop folder at 365110a, by hand | band search, bands 4 to 7 | 85.0 | 79.7 |
| same folder | tuning, chosen band at 0.47 VDD | 108.8 | 98.5 |
| clean-clone model folder at 365110a, by hand | far deck | 62.2 | 56.3 |
| same folder | charge deck | 14.7 | 11.1 |
| bias start-up deck by hand on the tt header | both supply ramps | 1.6 | 1.7 |

The whole `signoff sim` commands took 24.2 against 20.9 s for the divide-by-16 bench, 455.2 against 443.8 s for the pump bench and 203.5 against 179.3 s for the divider bench with two samples.

KLU took 4 to 25% less CPU on most decks and about the same on the detector cases, but the host was loaded and the spread between runs of the same deck is as large as the saving. The divider's quadrature deck took 54 and 92 s on SPARSE for two samples of equal length, and the pump bench's decks took 20 to 70% more CPU here than in the clean-clone CI run of the same commit. We read the saving as about 10% on the longer decks and little on the detector cases, in line with the tool notes' 61 against 73 to 75 s on the whole loop deck. A quiet host would give a firmer figure.

Every printed figure of the divide-by-16 bench, of the pump bench but two, and of the far deck, the charge deck and the bias start-up is identical, and so is every time point of the divide-by-16 records, where the voltages differ by at most 3.4 nV. The SPARSE runs by hand repeat the clean-clone figures exactly. These figures moved, all far below the rows' margins.

| Figure | SPARSE | KLU | Change |
|---|---|---|---|
| pump `ripple_mv` | 0.0741510915 | 0.0741510933 | +2.4e-8 relative |
| pump `spur_dbc` | -84.0841531 | -84.0841529 | +2e-7 dB |
| divider sample 1 `quad_error_ps` | 1.04052779 | 1.04054077 | +1.3e-5 ps |
| divider sample 1 `quad_rise_ps` | 0.955936247 | 0.955956391 | +2.0e-5 ps |
| divider sample 1 `quad_fall_ps` | -0.779109327 | -0.779102804 | +6.5e-6 ps |
| divider sample 1 `quad_divq_ps` | 0.407964898 | 0.407896552 | -6.8e-5 ps |
| divider sample 1 `duty_i_pct` | 50.9116478 | 50.91165 | +2.2e-6 % |
| divider sample 1 `duty_q_pct` | 50.6395288 | 50.6395285 | -3e-7 % |
| divider sample 2 `quad_rise_ps`, `quad_fall_ps`, `quad_divq_ps` | | | at most 3e-9 ps |
| loop band 4 to 7 frequency, 10 to 16 ns | | | -350, +100, +430, +30 Hz |
| loop tuning frequency, band 5 at 0.47 VDD, 60 to 70 ns | 3.22858816 GHz | 3.22858822 GHz | +60 Hz |

The loop's frequencies move by at most 0.13 ppm, against the 100 kHz step in which the bench prints `band_freq_ghz`, and the band search still picks band 5 at 3.2286 GHz. We did not run the whole loop bench, the model bench, the other corners or the other 18 mismatch samples with KLU.
