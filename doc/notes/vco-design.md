# Oscillator design

The oscillator is a complementary cross-coupled LC oscillator. A low-Vt NMOS pair sits on a tail source of about 4 mA, and a low-Vt PMOS pair runs from vdd. The tail mirrors the 20 uA that `samdip_bias` sources into `ib` with a ratio of 200, through an RC on the mirror gate with its corner near 7 kHz. The tank is the coil, a six-cell varactor on each side, a ten-cell slow varactor on each side, a fixed MIM capacitor and a 4-bit binary band bank of MIM unit cells with NMOS switches. The varactor wells sit on `tune`, behind a 1.23 kOhm resistor from `vctrl`, and the slow varactor's wells sit on `vslow`, which `samdip_slow` drives (see the note on drift after calibration). Setting `pd` grounds the mirror gate on both sides of the filter, so the tail and the pairs carry no current. Setting `fast` shorts the filter resistor, and the logic holds it high while BIAS runs.

## Ports

| Port | Use |
|---|---|
| vdd, vss | supply |
| vctrl | control voltage, 0.80 pF at 0.85 V at tt while oscillating |
| vslow | slow tuning voltage, 0.3 to 1.3 V, held at 0.5 of vdd through calibration |
| band0 to band3 | band code, binary, a set bit adds capacitance |
| ib | 20 uA reference from `samdip_bias` |
| pd | 1 stops the tail |
| fast | 1 shorts the tail filter's resistor |
| outp, outn | tank |

## Sizes

| Device | Size | Reason |
|---|---|---|
| Tail | nfet_01v8_lvt, L = 0.5, W = 1000 (200 fingers) | 4 uA/um, Vdsat about 0.15 V at ss_hot |
| Mirror diode | nfet_01v8_lvt, L = 0.5, W = 5 | one finger of the tail |
| Tail filter | res_xhigh_po 1.03 MOhm, four 50 um MIMs (20 pF) | corner near 7 kHz with the tail's gate |
| Filter bypass | nfet_01v8, L = 0.15, W = 2 | tail within 1% 1.1 us after `pd` falls |
| NMOS pair | nfet_01v8_lvt, L = 0.15, W = 160 | Vgs about 0.73 V at ss_hot, start-up gain |
| PMOS pair | pfet_01v8_lvt, L = 0.35, W = 200 | Vsg about 0.67 V at ss_hot, tank common mode near 1.0 V |
| Varactor | 6 cells of pfet_01v8, L = 0.5, W = 24, per side | about 150 MHz/V at 0.85 V at tt |
| Slow varactor | 10 cells of the same, per side, wells on `vslow` | about 270 MHz/V at mid, spans the drift after calibration and a band step |
| Ripple resistor | res_high_po 1.23 kOhm from `vctrl` to `tune` | pole near 165 MHz with the varactors, above the loop's ripple pole |
| Band unit | 6.45 um MIM per side, nfet_01v8 switch W = 30 | a step of about 33 MHz near 3.2 GHz |
| Bank references | res_xhigh_po ladder, 155, 214 and 19 kOhm | `midref` 0.6 and `lowref` 0.05 of vdd, 4.6 uA |
| Switch gate divider | res_xhigh_po 87 kOhm and 1 MOhm | on gate at 0.92 of the band bit |
| Fixed capacitor | two 6.8 um MIMs across the tank | with the slow varactor at mid, centres the bands on 3.2 GHz at tt |
| Coil | 1.5 nH with 3.016 ohm in series, 50 fF to vss at each end | Q = 10 at 3.2 GHz |

We sized the devices from our own gm/ID sweeps at tt, ss_hot and ff_cold. At tt they agree with the project's gm/ID tables (nfet_01v8_lvt at L = 0.15 and 20 uA/um gives Vgs 0.72 V and gm/ID 12.3 in both). The bank is binary by repeated unit cells (1, 2, 4 and 8), so the MIM edge term does not disturb the weights. The nodes inside each cell are tied through 73 kOhm res_xhigh_po to an inverter that runs from `midref` to `lowref`. An off cell's nodes swing around `midref`, so the off switch stays off with Vgs of -0.3 V or less and no oxide sees more than vdd. The gate of an on switch is divided to 0.92 of its bit, because the tank's common mode reaches it through the channel.

The gates of the varactor cells sit on the tank, and their sources, drains and n-well sit on `tune`, which follows vctrl below about 100 MHz. Raising vctrl moves the cells from accumulation toward depletion, so Kvco is positive.

## Testbench

`benches/vco.sh` runs three ngspice decks at the corner.

- `bands.cir` has 48 transients, one for each band at vctrl 0.5, 0.85 and 1.2 V. Each run starts at the balanced operating point, gets a 1 mA, 100 ps kick into `outp`, and runs 12 ns with trap integration at 6.25 ps (50 steps per 3.2 GHz cycle). `samdip-measure freq` takes the frequency from 8 to 12 ns, and `samdip-measure bands` gives the range, overlap and Kvco from the table. Swing, tank common mode, tail voltage, supply current, the ripple on vctrl and the band-switch voltages come from ngspice measurements. Four AC runs at the balanced point (bands 0 and 15, vctrl 0.5 and 1.2 V) give the small-signal loop gain, the pairs' negative conductance, (gmn + gmp)/2, over the tank's own conductance at the zero crossing of the susceptance.
- `push.cir`, at the band nearest 3.2 GHz at 0.85 V, runs the reference 1 uA low and high for the pushing, and then steps vctrl from 0.84 to 0.86 V for the port capacitance and a local Kvco.
- `drift.cir` holds the hold margin of the slow path between the cold, low-supply end and the hot, high-supply end, and the slow varactor's gain at the band above. `slow.cir` runs `samdip_slow` alone for its time constant, slew, offset, hold and noise. The note on drift after calibration describes both.
- `noise.cir` gives the tail's noise current from `.noise` at the same band, with the filter in and bypassed, and writes `tail_noise.csv`.

The load is the real next stage.

- The bias is the schematic of `samdip_bias`. `ib_vco` feeds the oscillator, `ib_divq` the divider, and every other output runs into a diode like the one its block holds.
- The tank drives a `samdip_divq` instance on its own supply, with the top's 10 fF on each tank node and 20 fF on each divider output. The four output buffers are left out. With them, band 6 at 0.85 V at tt moved by 0.2 MHz and the run took twice the CPU time.
- vctrl sits on the loop filter (R1 with C1, and C2) and is set through 1 kOhm. With a pump-like 1 MOhm the node drifted by 48 mV as the tank started (see the note on the tail filter, band-switch bias and control ripple). The bench prints the largest drift as `vctrl_shift_mv`.
- The band bits and `fast` come through 1 kOhm, `fast` low.
- `vslow` is set to 0.5 of vdd through 15k with 20 pF, the hold path and the integrating capacitor of `samdip_slow`.

## Results

Schematic, vco bench, `signoff sim` at each corner at b7814f4, with the slow varactor and `vslow` held at its mid level. CPU time is ngspice's user time for the five decks on one thread of a shared 8-core host.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz (row at most 3.12) | 2.905 | 2.880 | 2.939 |
| f_high_ghz (row at least 3.28) | 3.509 | 3.495 | 3.484 |
| overlap_pct (row at least 30) | 200.7 | 69.9 | 271.3 |
| swing_v, least differential peak | 1.145 | 1.155 | 1.102 |
| tank common mode (V) | 1.082 to 1.135 | 0.945 to 1.003 | 1.231 to 1.270 |
| tail_vds_v | 0.447 | 0.280 | 0.637 |
| current_ma, oscillator supply | 4.18 | 4.55 | 3.84 |
| loop_gain, least of four | 3.16 | 2.94 | 3.23 |
| kvco, band 0 to band 15 (MHz/V) | 179 to 135 | 110 to 98 | 189 to 127 |
| centre band, kvco_local_mhz_per_v at 0.85 V | 7, 166 | 7, 115 | 6, 172 |
| oxide_max_v | 1.697 | 1.621 | 1.771 |
| vctrl_ripple_mv | 4.88 | 4.71 | 3.37 |
| cvar_pf | 0.809 | 0.736 | 0.930 |
| pushing_khz_per_ua | -16.5 | -30.0 | -12.2 |
| ngspice_cpu_s | 376 | 363 | 360 |

Before the slow path (the same bench at an earlier commit) the pushing was -35.9, -36.6 and -40.0 kHz/uA and the range 2.894 to 3.475, 2.799 to 3.367 and 3.001 to 3.561 GHz. At ss_hot, where the tank's common mode is lowest, the slow varactor sits further toward depletion at its mid level, which raises the top of the range there. Why the pushing fell by about half at tt and ff_cold has not been looked into. The slow path's own figures are in the note on drift after calibration.

Kvco here is the mean slope over 0.5 to 1.2 V, as `samdip-measure bands` gives it, and the local slope comes from the 0.84 to 0.86 V step. At ss_hot the lower tank common mode leaves the upper half of the window in depletion, so the slope there is lower. The `f_band<b>_<lo|mid|hi>_ghz` figures and `bands.csv` give every band at each vctrl for the model.

## Before the tail filter and the divider load

The crossings below were run once outside sign-off with the earlier oscillator and the 55 fF load estimate.

| Crossing | f_low_ghz | f_high_ghz | overlap_pct | swing_v | tail_vds_v | current_ma | loop_gain |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap high | 2.863 | 3.537 | 166.7 | 1.082 | 0.380 | 3.34 | 2.90 |
| ff, 1.71 V, 105 C, res and cap low | 2.960 | 3.474 | 127.8 | 1.351 | 0.296 | 5.79 | 3.39 |
| ss, 1.71 V, 105 C, res and cap low | 3.003 | 3.514 | 60.7 | 1.556 | 0.132 | 6.27 | 3.90 |
| ff, 1.89 V, -40 C, res and cap high | 2.837 | 3.495 | 143.2 | 0.817 | 0.796 | 2.60 | 2.47 |

The range and overlap rows hold at every crossing. The oscillator current follows the bias current, which spreads with the res_high_po corner. Judged from the oscillator current and the mirror ratio, `ib` gets about 13 to 31 uA at these crossings. At the low end the swing is still 0.82 V but the loop gain drops to 2.47. At the high end the tail is left with 0.13 V. Both follow from the bias spread and not from the oscillator.

## With the present oscillator

`make crossings` at f0a366d ran the present oscillator, with the slow varactor, the n-diffusion bias and the extracted divider as its load, at all eight crossings (schematic, nominal devices). The range and overlap rows hold at each, and the tail keeps at least 0.31 V (0.13 V before).

| Crossing | swing_v | tail_vds_v | current_ma | loop_gain |
|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 1.059 | 0.360 | 3.50 | 3.13 |
| ss, 1.71 V, 105 °C | 1.102 | 0.312 | 4.28 | 2.84 |
| ss, 1.89 V, −40 °C | 1.090 | 0.514 | 3.69 | 3.17 |
| ss, 1.89 V, 105 °C | 1.138 | 0.450 | 4.52 | 2.89 |
| ff, 1.71 V, −40 °C | 1.064 | 0.487 | 3.55 | 3.17 |
| ff, 1.71 V, 105 °C | 1.098 | 0.433 | 4.45 | 2.91 |
| ff, 1.89 V, −40 °C | 1.090 | 0.645 | 3.78 | 3.21 |
| ff, 1.89 V, 105 °C | 1.125 | 0.580 | 4.70 | 2.90 |

## Not done

- Phase noise and the impulse sensitivity function have not been simulated yet.
- No mismatch run was made. The band rows have no mismatch sample in the specification.
