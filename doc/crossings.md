# Crossings of process, supply and temperature

We ran the short benches (`vco`, `pump`, `div16`, `divq`) and the bias start-up once at each of the eight crossings of process with its passives (ss with res and cap high, ff with low), supply (1.71 and 1.89 V) and temperature (−40 and 105 °C), outside sign-off. The run is `make crossings CROSSINGS_JOBS=2` (`tools/crossings.sh`) at f0a366d, on the schematic with the extracted divider, nominal devices, on an 8-core AMD EPYC host shared with other runs. It has the n-diffusion resistor in `samdip_bias`, the slow tuning path and the lower-offset idle buffer. The benches took 6630 CPU-s in all and 37 minutes with two crossings side by side. Its summary is `build/crossings/summary.txt`.

Every row of those benches was met at every crossing (osc_low, osc_high, band_overlap, spur, static_phase, fb_fall_offset, band_switch_oxide). The oscillator bench's `drift_hold` sets its own temperatures and supplies, so it does not follow the crossing and is left out here. The quadrature error is the nominal one, since the mismatch row is not run at crossings.

| Crossing | f_low GHz | f_high GHz | overlap % | band, trim | static phase ps | spur dBc | fbclk fall ps | oxide margin V | quadrature ps | up/upb skew ps | bias µA | bias start ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 2.878 | 3.559 | 179 | 6, 6 | 31.2 | −84.6 | 2.45 | 0.043 | 0.37 | 23.6 | 17.0 | 934 |
| ss, 1.71 V, 105 °C | 2.883 | 3.509 | 85 | 6, 8 | 26.6 | −93.6 | 3.85 | 0.104 | 0.42 | 8.3 | 21.4 | 1003 |
| ss, 1.89 V, −40 °C | 2.844 | 3.500 | 174 | 5, 6 | 17.8 | −85.2 | 1.03 | 0.060 | 0.45 | 15.6 | 17.4 | 855 |
| ss, 1.89 V, 105 °C | 2.841 | 3.473 | 127 | 5, 6 | 22.1 | −86.5 | 3.93 | 0.111 | 0.35 | 9.4 | 22.1 | 938 |
| ff, 1.71 V, −40 °C | 2.975 | 3.552 | 299 | 8, 6 | 22.2 | −86.1 | 5.39 | 0.099 | 0.29 | 12.2 | 17.5 | 917 |
| ff, 1.71 V, 105 °C | 2.988 | 3.525 | 189 | 8, 7 | 19.5 | −92.0 | 1.57 | 0.091 | 0.35 | 9.0 | 22.5 | 973 |
| ff, 1.89 V, −40 °C | 2.941 | 3.485 | 271 | 6, 5 | 12.1 | −84.9 | 5.14 | 0.118 | 0.28 | 8.8 | 18.0 | 839 |
| ff, 1.89 V, 105 °C | 2.942 | 3.484 | 244 | 7, 5 | 15.5 | −87.4 | 1.59 | 0.101 | 0.32 | 11.8 | 23.2 | 914 |

The band and trim are the pump bench's calibration at the crossing. The bias column is the oscillator's reference current, and the bias start column is the time for it to reach 90% of its final value after a 1 µs supply ramp.

Against the first run of the crossings, with the p-poly bias resistor:

- The bias current now spans 17.0 to 23.2 µA, inside the plan's ±30% about 20 µA, against 14.0 to 32.4 µA before.
- At 105 °C the band overlap rose (85 to 244% against 82 to 147%) and so did the top of the range (3.473 to 3.525 GHz against 3.352 to 3.427 GHz), since the reference current no longer rises as steeply with temperature.
- The oxide margin at ss, 1.71 V, −40 °C is 0.043 V, the least over the crossings (0.060 V before).
- The detector's up/upb complement skew is still 23.6 ps at ss, 1.71 V, −40 °C, against 8.3 to 15.6 ps at the other crossings. The static phase there is 31.2 ps, within its row.

The loop bench was not run at the crossings. The model bench was run at the two temperature and supply ends of each process, as below.

## Model bench at the ss and ff ends

`make -j3 drift-params` runs the model and oscillator benches at −40 °C and 1.71 V and at 105 °C and 1.89 V for each process, with `signoff sim signoff/samdip.toml BENCH --corner C --at temp=T --at vdd=V`. The process keeps its corner's passives (ss with res and cap high, ff with low), and the headers written by these runs hold the given temperature and supply. The hot ends of ss and ff are the crossings ss 105 °C 1.89 V and ff 105 °C 1.89 V, which `drift_hold` shows worst. The runs were made on an 8-core AMD EPYC host at b91d13a, with the model bench at the two tt ends and the ss cold end rerun at 2f48909 (the bench scripts that write the parameters did not change between the two), schematic with the extracted divider, model, without the jitter sources. The summary is `build/drift/summary.md` (`tools/drift_summary.sh`).

| Process, end | Band, trim | `lock_time_us` | `bw_mhz` | `peaking_db` | `static_phase_ps` | static offset at 0.85 V, ps |
|---|---|---|---|---|---|---|
| tt, −40 °C, 1.71 V | 7, 6 | 3.525 | 2.348 | 0.938 | 26.78 | 11.52 |
| tt, 105 °C, 1.89 V | 6, 6 | 3.565 | 2.601 | 0.864 | 19.06 | 3.20 |
| ss, −40 °C, 1.71 V | 6, 6 | 4.575 | 2.229 | 0.812 | 31.16 | 12.54 |
| ss, 105 °C, 1.89 V | 5, 6 | 4.595 | 2.468 | 0.758 | 22.11 | 3.65 |
| ff, −40 °C, 1.71 V | 8, 6 | 2.655 | 2.355 | 1.137 | 22.20 | 8.96 |
| ff, 105 °C, 1.89 V | 7, 5 | 2.685 | 2.657 | 1.038 | 15.49 | 2.64 |

Each end was calibrated there, so the band and trim are the ones BAND and KCAL would pick at that end. Every figure is within its row (5 µs, 1.5 to 3.0 MHz, 1.5 dB, 50 ps). The lock time at ss stays 0.4 µs under its row at both ends. The static phase is the worst over vctrl 0.5, 0.85 and 1.2 V and is largest at the cold ends, 31.2 ps at ss. The bandwidth and peaking with the band and trim held from the other end are in the model document (Slow path and drift).
