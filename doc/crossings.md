# Crossings of process, supply and temperature

We ran the short benches (`vco`, `pump`, `div16`, `divq`) and the bias start-up once at each of the eight crossings of process with its passives (ss with res and cap high, ff with low), supply (1.71 and 1.89 V) and temperature (−40 and 105 °C), outside sign-off. The run is `make crossings` (`tools/crossings.sh`), schematic, nominal devices, on an 8-core AMD EPYC host, with the circuits as merged for the model and logic benches (the pump at 83 µA at trim 8). Its summary is `build/crossings/summary.txt`.

Every row of those benches was met at every crossing (7 rows each: osc_low, osc_high, band_overlap, spur, static_phase, fb_fall_offset, band_switch_oxide). The quadrature error is the nominal one, since the mismatch row is not run at crossings.

| Crossing | f_low GHz | f_high GHz | overlap % | static phase ps | spur dBc | fbclk fall ps | oxide margin V | quadrature ps | bias µA | bias start ns |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 2.865 | 3.534 | 198 | 27.7 | −81.5 | 2.95 | 0.060 | 0.79 | 14.0 | 927 |
| ss, 1.71 V, 105 °C | 2.799 | 3.367 | 82 | 30.2 | −93.9 | 3.84 | 0.087 | 0.10 | 23.0 | 1007 |
| ss, 1.89 V, −40 °C | 2.853 | 3.495 | 173 | 18.4 | −82.9 | 1.01 | 0.080 | 0.48 | 14.3 | 848 |
| ss, 1.89 V, 105 °C | 2.775 | 3.352 | 122 | 24.8 | −85.4 | 3.94 | 0.119 | 0.23 | 23.7 | 949 |
| ff, 1.71 V, −40 °C | 3.020 | 3.603 | 281 | 24.2 | −83.6 | 5.49 | 0.106 | 0.14 | 17.8 | 926 |
| ff, 1.71 V, 105 °C | 2.945 | 3.427 | 103 | 25.2 | −96.2 | 1.52 | 0.090 | 0.05 | 31.1 | 969 |
| ff, 1.89 V, −40 °C | 3.001 | 3.561 | 260 | 13.4 | −82.8 | 5.15 | 0.119 | 0.16 | 18.3 | 853 |
| ff, 1.89 V, 105 °C | 2.917 | 3.404 | 147 | 19.6 | −88.4 | 1.85 | 0.095 | 0.03 | 32.4 | 917 |

The bias start column is the time for the oscillator's reference to reach 90% of its final value after a 1 µs supply ramp.

Two findings stay open:

- The bias current spans 14.0 to 32.4 µA over the crossings, outside the plan's ±30% about 20 µA. Every block still met its rows with it.
- The detector's up/upb complement skew is 23.6 ps at ss, 1.71 V, −40 °C, against 8.3 to 15.6 ps at the other crossings. The static phase there is 27.7 ps, within its row.

The model and loop benches were not run at the crossings.
