# Oscillator design

The oscillator is a complementary cross-coupled LC oscillator. A low-Vt NMOS pair sits on a tail source of about 4 mA, and a low-Vt PMOS pair runs from vdd. The tail mirrors the 20 uA that `samdip_bias` sources into `ib` with a ratio of 200. The tank is the coil, a six-cell varactor on each side, a fixed MIM capacitor and a 4-bit binary band bank of MIM unit cells with NMOS switches. Setting `pd` grounds the mirror gate, so the tail and the pairs carry no current.

## Sizes

| Device | Size | Reason |
|---|---|---|
| Tail | nfet_01v8_lvt, L = 0.5, W = 1000 (200 fingers) | 4 uA/um, Vdsat about 0.15 V at ss_hot |
| Mirror diode | nfet_01v8_lvt, L = 0.5, W = 5 | one finger of the tail |
| NMOS pair | nfet_01v8_lvt, L = 0.15, W = 160 | Vgs about 0.73 V at ss_hot, start-up gain |
| PMOS pair | pfet_01v8_lvt, L = 0.35, W = 200 | Vsg about 0.67 V at ss_hot, tank common mode near 1.0 V |
| Varactor | 6 cells of pfet_01v8, L = 0.5, W = 24, per side | about 150 MHz/V at 0.85 V at tt |
| Band unit | 6.45 um MIM per side, nfet_01v8 switch W = 30 | a step of about 33 MHz near 3.2 GHz |
| Fixed capacitor | two 11.38 um MIMs across the tank | centres the bands on 3.2 GHz at tt |
| Coil | 1.5 nH with 3.016 ohm in series, 50 fF to vss at each end | Q = 10 at 3.2 GHz |

We sized the devices from our own gm/ID sweeps at tt, ss_hot and ff_cold. At tt they agree with the project's gm/ID tables (nfet_01v8_lvt at L = 0.15 and 20 uA/um gives Vgs 0.72 V and gm/ID 12.3 in both). The bank is binary by repeated unit cells (1, 2, 4 and 8), so the MIM edge term does not disturb the weights. The nodes inside each cell are tied through 73 kOhm res_xhigh_po to the inverted band bit. An off switch then has vdd on both sides, so it stays off over the whole swing.

The gates of the varactor cells sit on the tank, and their sources, drains and n-well sit on vctrl. Raising vctrl moves the cells from accumulation toward depletion, so Kvco is positive.

## Testbench

`benches/vco.sh` runs one ngspice deck (`benches/vco/bands.cir`) with 48 transients, one for each band at vctrl 0.5, 0.85 and 1.2 V. Each run starts at the balanced operating point, gets a 1 mA, 100 ps kick into `outp`, and runs 12 ns with trap integration at 6.25 ps (50 steps per 3.2 GHz cycle). `samdip-measure freq` takes the frequency from 8 to 12 ns, and `samdip-measure bands` gives the range, overlap and Kvco from the table. Swing, tank common mode, tail voltage and supply current come from ngspice measurements over the same window.

- The bias is the schematic of `samdip_bias`, with `ib_vco` into the oscillator and every other output into a diode like the one its block holds.
- Each tank node carries 55 fF as an estimate of the divider input and its wire. The divq bench measures 53 fF at the divider's clock inputs at tt. The first version of this bench assumed 30 fF, which put every band about 10 MHz high.
- vctrl sits on the loop filter (R1 with C1, and C2) and is set through 1 MOhm.
- The band bits come through 1 kOhm.
- Four AC runs at the balanced point (bands 0 and 15, vctrl 0.5 and 1.2 V) give the small-signal loop gain. It is the pairs' negative conductance, (gmn + gmp)/2, over the tank's own conductance at the zero crossing of the susceptance.

## Results

Schematic, vco bench, `signoff sim signoff/samdip.toml vco` at each corner. The range and overlap rows come from the run with the 55 fF load. The other figures come from the earlier run with 30 fF, and the 55 fF run moved swing, tail voltage and current by under 1%.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz (row at most 3.12) | 2.891 | 2.798 | 2.994 |
| f_high_ghz (row at least 3.28) | 3.486 | 3.386 | 3.570 |
| overlap_pct (row at least 30) | 189.4 | 81.2 | 258.0 |
| swing_v, least differential peak | 1.197 | 1.183 | 1.186 |
| largest differential peak (V) | 1.443 | 1.456 | 1.397 |
| tank common mode (V) | 1.074 to 1.118 | 0.948 to 0.992 | 1.208 to 1.248 |
| tail_vds_v | 0.437 | 0.292 | 0.598 |
| current_ma, oscillator supply | 4.32 | 4.70 | 3.97 |
| loop_gain, least of four | 3.26 | 2.90 | 3.55 |
| kvco, band 0 to band 15 (MHz/V) | 172 to 127 | 114 to 90 | 197 to 135 |
| bench CPU time (s) | 39.4 | 38.1 | 39.3 |

Kvco here is the mean slope over 0.5 to 1.2 V, as `samdip-measure bands` gives it. Around 0.85 V in the bands near 3.2 GHz at tt the local slope is about 150 MHz/V. At ss_hot the lower tank common mode leaves the upper half of the window in depletion, and the slope above 0.85 V falls to about 70 MHz/V. Band steps run from 42 MHz at band 0 to 27 MHz at band 15 at tt.

The tank nodes reach about 1.92 V at ff_cold (band 0, vctrl 1.2 V), which is slightly above the 1.89 V supply.

## Crossings

We ran the bench once outside sign-off at four crossings, with the same bias schematic.

| Crossing | f_low_ghz | f_high_ghz | overlap_pct | swing_v | tail_vds_v | current_ma | loop_gain |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap high | 2.863 | 3.537 | 166.7 | 1.082 | 0.380 | 3.34 | 2.90 |
| ff, 1.71 V, 105 C, res and cap low | 2.960 | 3.474 | 127.8 | 1.351 | 0.296 | 5.79 | 3.39 |
| ss, 1.71 V, 105 C, res and cap low | 3.003 | 3.514 | 60.7 | 1.556 | 0.132 | 6.27 | 3.90 |
| ff, 1.89 V, -40 C, res and cap high | 2.837 | 3.495 | 143.2 | 0.817 | 0.796 | 2.60 | 2.47 |

The range and overlap rows hold at every crossing. The oscillator current follows the bias current, which spreads with the res_high_po corner. Judged from the oscillator current and the mirror ratio, `ib` gets about 13 to 31 uA at these crossings. At the low end the swing is still 0.82 V but the loop gain drops to 2.47. At the high end the tail is left with 0.13 V. Both follow from the bias spread and not from the oscillator.

## Not done

- Phase noise and the impulse sensitivity function have not been simulated yet.
- No mismatch run was made. The band rows have no mismatch sample in the specification.
