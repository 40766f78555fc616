# Crossings of process, supply and temperature

We ran the short benches (`vco`, `pump`, `div16`, `divq`) and the bias start-up once at each of the eight crossings of process with its passives (ss with res and cap high, ff with low), supply (1.71 and 1.89 V) and temperature (−40 and 105 °C), outside sign-off. The run is `make crossings` (`tools/crossings.sh`), schematic, nominal devices, on an 8-core AMD EPYC host, with the circuits as merged for the model and logic benches (the pump at 83 µA at trim 8). Its summary is `build/crossings/summary.txt`.

Every row of those benches was met at every crossing (7 rows each: osc_low, osc_high, band_overlap, spur, static_phase, fb_fall_offset, band_switch_oxide). The quadrature error is the nominal one, since the mismatch row is not run at crossings.

| Crossing | f_low GHz | f_high GHz | overlap % | static phase ps | spur dBc | fbclk fall ps | oxide margin V | quadrature ps | bias µA | bias start ns |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 2.865 | 3.534 | 198 | 27.7 | −81.5 | 2.95 | 0.060 | 0.79 | 14.0 | 927 |
| ss, 1.71 V, 105 °C | 2.799 | 3.367 | 82 | 31.0 | −91.9 | 3.84 | 0.087 | 0.10 | 23.0 | 1007 |
| ss, 1.89 V, −40 °C | 2.853 | 3.495 | 173 | 17.3 | −82.7 | 1.01 | 0.080 | 0.48 | 14.3 | 848 |
| ss, 1.89 V, 105 °C | 2.775 | 3.352 | 122 | 25.3 | −85.1 | 3.94 | 0.119 | 0.23 | 23.7 | 949 |
| ff, 1.71 V, −40 °C | 3.020 | 3.603 | 281 | 24.2 | −83.4 | 5.49 | 0.106 | 0.14 | 17.8 | 926 |
| ff, 1.71 V, 105 °C | 2.945 | 3.427 | 103 | 26.4 | −93.6 | 1.52 | 0.090 | 0.05 | 31.1 | 969 |
| ff, 1.89 V, −40 °C | 3.001 | 3.561 | 260 | 14.6 | −83.1 | 5.15 | 0.119 | 0.16 | 18.3 | 853 |
| ff, 1.89 V, 105 °C | 2.917 | 3.404 | 147 | 20.2 | −87.7 | 1.85 | 0.095 | 0.03 | 32.4 | 917 |

The bias start column is the time for the oscillator's reference to reach 90% of its final value after a 1 µs supply ramp.

The static phase and spur columns come from a later run of the pump bench alone at the eight crossings (`signoff sim -j 1 --samples 0 signoff/samdip.toml pump --corner C --at vdd=V --at temp=T`, schematic), made after the calibration moved to the nearest band at or above 3.2 GHz and to KCAL's counts at the low and mid presets. Its bands and trims run from band 3, trim 10 at ss, 1.71 V, 105 °C to band 9, trim 6 at ff, −40 °C, and both rows were met at every crossing. The other columns are from the first run; the change does not touch the oscillator, divider or bias benches.

Two findings were left open:

- The bias current spans 14.0 to 32.4 µA over the crossings, outside the plan's ±30% about 20 µA. Every block still met its rows with it. This was closed later by the n-diffusion resistor of `samdip_bias`, which holds 17.0 to 23.2 µA over the same crossings in its own spread deck (the note on the bias design); the crossings themselves have not been rerun since.
- The detector's up/upb complement skew is 23.6 ps at ss, 1.71 V, −40 °C, against 8.3 to 15.6 ps at the other crossings. The static phase there is 27.7 ps, within its row.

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
