# Charge pump and loop filter

## Pump

The pump steers two cascoded current sources. UP sources Ip into vctrl and DN sinks it. While a side is idle its current goes to the node `idle`, which a unity-gain buffer holds at vctrl, so the cascode drains do not move when a switch changes sides.

Ip is a V/R current. A fraction of VDD from a resistor ladder is forced across a reference resistor of R1's type (`res_xhigh_po`, 4 um wide like R1) by a PMOS-input amplifier and the PMOS `XMref`. Ip therefore scales as VDD/R, which is what the K calibration expects. The 4-bit trim is geometric:

- trim1..0 select one of four ladder taps, each 1.064 times the one below (the amplifier's offset brings the current step to 1.065).
- trim3..2 select the tap of the reference resistor that the amplifier senses, each 1.065^4 in resistance.
- The reference branch carries 10 uA at trim 8. `XMup` copies it ten times for UP. `XMn` copies it 2.5 times into the NMOS diode, and `XMdn` copies that four times for DN.

UP and DN differ by the PMOS pair `XMup`/`XMn` and the NMOS pair `XMnr`/`XMdn`. These are sized for about 0.2% and 0.4% sigma each at gm/Id near 9, which leaves about 0.6% for the pump's random mismatch. Cascode gates come from weak diodes that leave about 0.3 V across the sources.

The switches (8 um each, PMOS and NMOS, equal overlap so the gate kicks cancel) are driven through one local inverter per detector output. The detector then sees about 6 fF a pin and the switches see sharp edges.

The idle buffer is two five-transistor followers sharing the output, an NMOS pair for vctrl above about 0.7 V and a PMOS pair below about 0.9 V, each with a 40 uA tail. Its pairs (L = 1.5) and loads (L = 2) are long, so `idle` stays within about 6 mV of vctrl over the window at every corner (see the note on the idle buffer's offset). A 2 pF MIM capacitor on `idle` carries the single-sided pulses of acquisition. In lock both sides switch together and the buffer supplies almost nothing.

| Port | Use |
|---|---|
| up, upb, dn, dnb | detector outputs, one inverter each |
| trim3..0 | geometric trim, 8 = 83 uA at tt (100 uA before the loop-gain change) |
| ib | 20 uA sourced by samdip_bias into `XMib` |
| pd | 1 opens the ladder, lifts the PMOS gates, grounds the NMOS gates and opens the amplifier's footer |
| vctrl | pump output |

The pump draws 0.26 mA at trim 8 and 0.33 mA at trim 15 (tt, operating point with vctrl held at 0.85 V, including the 20 uA into `ib`). In power-down only the 20 uA from `ib` remains, and that stops with samdip_bias.

## Filter

R1 is 22.0k of `res_xhigh_po`, 4 um by 43.3 um. C1 is four 66 um MIM plates (35.0 pF) and C2 one 18.56 um plate (0.70 pF). The preset ladder is `res_high_po`, whose kit model is linear, and draws 50 uA at 1.8 V. A tree of transmission gates picks the level, and two switches tie both vctrl and the R1-C1 node to it, so C1 charges from the ladder's 9k directly rather than through R1 as well.

| plev1..0 | Level |
|---|---|
| 00 | mid, 0.47 VDD |
| 01 | low, 0.39 VDD |
| 10 | high, 0.56 VDD |
| 11 | high |

Measured on the filter alone (operating point and transient, schematic):

| Corner | low / mid / high of VDD | Ladder current | Preset time constant | Leakage at vctrl, preset 0 |
|---|---|---|---|---|
| tt | 0.3900 / 0.4700 / 0.5600 | 50 uA | 0.37 us | 2 pA |
| ss_hot | 0.3902 / 0.4699 / 0.5596 | 40 uA | 0.31 us | 11 pA |
| ff_cold | 0.3897 / 0.4700 / 0.5603 | 63 uA | 0.28 us | 2 pA |

A 0.4 V preset step settles to 1 mV in 2.4 us at tt. KCAL should let about 1 us pass after each level change, or accept an error of roughly tau over the count window (0.9% of the count difference for 4096 cycles).

## Trim

Pump current with vctrl held at 0.85 V, operating point of the pump alone with an ideal 20 uA into `ib`:

| Corner | trim 0 | trim 8 | trim 15 | Steps |
|---|---|---|---|---|
| tt | 60.5 uA | 100.0 uA | 155.2 uA | 6.37% to 6.54% |
| ss_hot | 50.1 uA | 82.4 uA | 128.3 uA | 5.80% to 6.79% |
| ff_cold | 74.5 uA | 123.3 uA | 190.4 uA | 6.31% to 6.60% |

The trim follows 1.065^(code - 8), so trim 15 gives 1.55 times trim 8 rather than 1.65. The ratio between corners is VDD/R, as intended.

## Bench

`benches/pump.sh` measures detector, pump and filter where the loop runs: in the band and at the trim that calibration picks at the corner, over the control window, with the oscillator's own gain and load.

- Oscillator runs (samdip_vco loaded by samdip_divq, vctrl through 1 kOhm with the filter on it) find the band that BAND keeps, the nearest 3.2 GHz among those at or above it at the mid preset. The frequency falls with the code and 1/f² is nearly straight in it, so two bands predict the crossing and the pair around it is then measured, three or four runs in all. The low and mid presets give Kvco as KCAL counts it, and the trim is 8 + round(ln(150 MHz/V · 1.8 V / (Kvco · VDD)) / ln 1.065), clamped to 0..15, as in the loop bench.
- `currents.sp` holds vctrl and reads UP alone at all 16 codes at 0.85 V, then UP and UP less DN at the operating code at 0.5, 0.85 and 1.2 V, then the pump idle. DN is UP less the difference, since opening the UP side would move the shared PMOS gate.
- `filter.sp` takes an operating point and two AC points of samdip_lf alone, for R1, C1, C2, the ladder levels and the filter's leakage.
- `pump.sp` runs detector, pump, filter, bias and the oscillator's varactors from a power-up transient, once for each control voltage, fits a line to the net charge per cycle at three offsets, and checks the zero on a second run. The charge is read through a 0 V source at the pump's output (see the note on counting the charge).
- The oscillator's tank is tied into one node in `pump.sp`, so it holds its common mode and cannot start, and the varactors load vctrl from their bias in the tank. A running tank would need about 60 times the time points. The tank's 6.4 GHz ripple is therefore left out, and was checked once on its own (below).
- Two more oscillator runs, 50 mV either side of the search's starting vctrl, give the Kvco that the spur uses.
- The band's presets, those two runs and two more 30 mV either side of the 3.2 GHz point that the low and mid presets predict make `tuning.csv`, the band's curve that the model bench gives the loop model in place of the oscillator bench's three points. Points within 10 mV of one already kept are dropped, and the bench stops when the table does not rise.
- `noise.sp` takes `.noise` of the pump's output current into a held vctrl at lock, with both sides on (the reset overlap) and idle, and writes `pump_noise.csv`.

The decks start from power-up transients (`uic`) rather than operating points, for the reason in the note on false operating points. The noise deck needs an operating point, and fails unless the reference taps sit between 0.2 and 1.0 V.

| Figure | Meaning |
|---|---|
| `band_used`, `trim_used` | the calibration's band and trim at the corner |
| `kcal_kvco_mhz_per_v` | Kvco from the low and mid presets, as KCAL counts it |
| `kvco_used` | Kvco over ±50 mV around `search_vctrl_v`, used for the spur (MHz/V) |
| `tuning_lock_v`, `tuning_points` | the predicted 3.2 GHz point of the band, and the points in `tuning.csv` |
| `ip_ua_trim0` .. `ip_ua_trim15` | UP current at 0.85 V |
| `mismatch_pct` | (DN − UP) / UP at the operating trim and 0.85 V; `mismatch_0v5_pct` and `mismatch_1v2_pct` at the window's ends |
| `static_phase_ps` | worst magnitude of the zero-charge offset at 0.5, 0.85 and 1.2 V (`static_offset_ps*`, signed, feedback late positive) |
| `pump_gain_g` | slope of the net charge per cycle against the offset at the zero, over UP, at 0.85 V |
| `leak_na` | current into vctrl with the pump idle, pump and filter |
| `r1_kohm`, `c1_pf`, `c2_pf` | filter elements at the corner |
| `preset_low_v`, `preset_mid_v`, `preset_high_v` | ladder levels |
| `reset_ps`, `pump_on_fraction` | detector reset pulse, and the pulse over the 10 ns reference period |
| `cpu_seconds`, `bench_cpu_s` | CPU of the pump decks, and of the whole bench with the detector cases |

## Results

`signoff sim -j 1 --samples 0 signoff/samdip.toml pump --corner tt` and `--corner ss_hot,ff_cold`, schematic:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, trim | 6, 7 | 3, 11 | 9, 6 |
| Kvco at the presets | 157.6 MHz/V | 132.6 MHz/V | 158.4 MHz/V |
| Kvco used for the spur | 159.3 MHz/V | 129.4 MHz/V | 157.6 MHz/V |
| Ip at trim 0 / 8 / 15 | 60.5 / 100.0 / 155.2 uA | 49.9 / 82.1 / 128.2 uA | 74.6 / 123.2 / 189.7 uA |
| Ip at the operating trim | 93.9 uA | 99.8 uA | 108.7 uA |
| Mismatch at 0.5 / 0.85 / 1.2 V | −0.01 / 0.09 / 0.15% | −0.14 / 0.17 / 0.70% | −0.05 / 0.21 / 0.31% |
| Static offset at 0.5 / 0.85 / 1.2 V | −4.9 / 6.5 / 23.5 ps | −11.0 / 14.6 / 30.2 ps | −3.1 / 3.9 / 13.9 ps |
| g at 0.5 / 0.85 / 1.2 V | 1.156 / 1.209 / 1.200 | 1.200 / 1.268 / 1.184 | 1.169 / 1.189 / 1.214 |
| Ripple, spur | 0.057 mV, −86.9 dBc | 0.022 mV, −96.9 dBc | 0.063 mV, −86.1 dBc |
| R1, C1, C2 | 21.99 k, 35.04 p, 0.716 p | 25.28 k, 39.18 p, 0.807 p | 18.69 k, 31.10 p, 0.631 p |
| Presets low / mid / high | 0.702 / 0.846 / 1.008 V | 0.667 / 0.804 / 0.957 V | 0.737 / 0.888 / 1.059 V |
| Leakage into vctrl | −0.04 pA | −13.7 pA | 0.6 pA |
| Reset pulse, on fraction | 206 ps, 0.0206 | 267 ps, 0.0267 | 164 ps, 0.0164 |
| CPU, pump decks / whole bench | 103 s / 190 s | 100 s / 184 s | 105 s / 200 s |

The static offset grows with vctrl at every corner, by 17 to 41 ps over the window. The current mismatch explains under 2 ps of that (0.7% of a 267 ps overlap at the worst), so it comes from the switching rather than from the currents. At 1.2 V and ss_hot it leaves 20 ps of margin before the mismatch run.

The detector cases take 85 to 95 s of each run, the three zero-charge decks about 60 s and the seven or eight oscillator runs about 34 s.

The mismatch run, `signoff sim -j 2 signoff/samdip.toml pump --corner tt --samples 20` (schematic), met `static_phase_mismatch` with 12.5 to 45.8 ps (mean 25.0, sigma 8.7 ps), worst in sample 20 at 1.2 V. Each sample finds its own band (5 to 7) and trim (6 to 9). The offset at 0.85 V spread with a sigma of 8.3 ps, the signed mismatch at the operating trim from −1.52% to 0.79%, g from 1.158 to 1.238, Kvco from 147 to 175 MHz/V, and the spur stayed below −82.4 dBc. A run took 177 to 198 s of CPU.

The tank's 6.4 GHz ripple, with the series resistor between vctrl and the varactors, was checked by `bash benches/pump/harmonic.sh RUN_DIR` on the tt run of this bench (schematic, 0.85 V). It couples a tone through 100 fF onto vctrl, 5.05 mV peak to peak there, and reruns the zero-charge search with the step held to 6.5 ps, with and without the tone. The offset moved from 6.89 to 6.44 ps, by −0.45 ps.

The margin left at 1.2 V was small. With the idle buffer replaced by an ideal follower in a scratch copy (tt, nominal), the offset at 0.5 and 1.2 V moved from −4.9 and 23.5 ps to 1.8 and 20.1 ps, so the buffer's own offset, 17 mV above vctrl at 0.5 V and 10 mV below it at 1.2 V, gave about a third of the slope over the window. The rest comes with the switching itself.

### Longer idle buffer

The table above predates the longer pairs and loads of the idle buffer. The nominal runs of `make mismatch-corners` at 94843a1 (schematic with the extracted divider) give the figures below. The figures before the change come from the clean-clone run at fd9651a, whose pump, detector and filter are those of 96e7053, and at ss_hot also from the nominal run of 96e7053, which gave the same static phase and spur.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, trim | 5, 6 | 3, 10 | 8, 6 |
| Static offset at 0.5 / 0.85 / 1.2 V | 0.41 / 5.48 / 21.46 ps | −1.98 / 13.94 / 26.08 ps | −0.60 / 4.13 / 12.76 ps |
| Static phase, before / after | 24.5 / 21.5 ps | 31.5 / 26.1 ps | 14.6 / 12.8 ps |
| Spur, before / after | −84.1 / −86.5 dBc | −91.8 / −96.5 dBc | −82.6 / −84.6 dBc |
| Ripple | 0.056 mV | 0.026 mV | 0.068 mV |
| Pump noise at 1 MHz, on / idle | 2.30e-22 / 1.14e-26 A²/Hz | 2.69e-22 / 1.48e-26 A²/Hz | 2.27e-22 / 8.17e-27 A²/Hz |

At ss_hot the nominal run of 96e7053 gave 2.69e-22 and 2.09e-28 A²/Hz for the pump noise, and mismatch, g and Kvco within 0.01%, 0.003 and 0.5 MHz/V of the run after the change.

At ss_hot the ripple fell from 0.045 to 0.026 mV and the spur by 4.7 dB. We did not separate the share of the smaller offset from that of the larger load on vctrl. The noise with the pump idle rose about 70 times at ss_hot, most likely because the larger pairs couple their own noise into vctrl through their gates, which we did not check. It stays four orders below the noise with both sides on, and the jitter estimate weights the idle noise by the off fraction (0.973) and the on noise by the on fraction (0.027), so the idle share of the pump's noise power rises from under 0.01% to about 0.2% at 1 MHz (ss_hot, from the two runs). The jitter bench, which runs its own pump noise deck for the model, was not rerun.

The 20-sample mismatch runs at every corner, before and after the change, are in the table of mismatch runs at every corner. The worst sample at ss_hot fell from 61.1 to 56.0 ps, still over the 50 ps that `static_phase_mismatch` holds at tt. At tt, the row's own corner, the worst sample fell from 46.6 ps (fd9651a) to 44.1 ps, and at ff_cold it is 29.8 ps. The spread is left at ss_hot because the detector's random path mismatch is most of the spread (see the note on static phase mismatch at ss_hot).
