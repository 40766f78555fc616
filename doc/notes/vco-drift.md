# Drift after calibration and the slow tuning path

A second varactor group in the tank sits on its own node, `vslow`, which `samdip_slow` drives. It integrates vctrl against the mid preset level (0.47 of vdd) and moves `vslow` until vctrl is back at mid. BAND and KCAL run once with `vslow` held at its own mid level (0.5 of vdd). Afterwards the slow path takes up the drift of the die over -40 to 105 C and 1.71 to 1.89 V, and vctrl stays near the middle of its window. It also takes up the offset of up to one band step that BAND leaves, since BAND keeps the nearest band at or above 3.2 GHz at the mid preset.

## Drift

The split below is from the scratch runs made at 96e7053 (schematic, nominal devices, band 6, vctrl held at 0.85 V, oscillator with the divider load). "Held" is an ideal 20 uA into `ib` in place of `samdip_bias`.

| Part | tt | ss | ff |
|---|---|---|---|
| -40 to 105 C, present bias | -3.11% | -2.77% | -3.03% |
| -40 to 105 C, held 20 uA | -0.76% | -0.81% | -0.63% |
| 1.71 to 1.89 V at 27 C, present bias | -1.21% | -1.20% | not run |
| 1.71 to 1.89 V at 27 C, held 20 uA | -0.96% | -0.90% | not run |

- Most of the temperature drift is the reference current. It rises with temperature (tail 2.35 to 3.89 mA at tt), and the frequency falls by about 40 MHz per mA of tail current, because the larger swing raises the varactors' mean capacitance.
- The supply drift is the tank's common mode. The PMOS pair hangs from vdd, so the varactor gates rise with the supply.
- With the current held, about 0.8% remains over temperature. We did not split that rest into the varactor's C-V shift, the pairs' capacitance and the swing.

In the worst direction (calibrated at -40 C and 1.71 V, run at 105 C and 1.89 V, or back) the drift is about 4.2% with the present bias and about 1.7% with a held current. One band spans 2.3 to 3% over vctrl 0.5 to 1.2 V, and the lock point after BAND lies anywhere from mid to about one band step (1%, 0.2 to 0.3 V) below it.

## Options

- Held reference current alone: 1.7% of drift plus a band step of 1% against a window that reaches 1.2 to 1.5% either side of mid. It does not fit, and it needs a new reference.
- Wider control window: the varactor is already near the ends of its C-V curve at 0.5 and 1.2 V (Kvco at ss_hot falls to about 64 MHz/V above 0.85 V). Twice the varactor doubles Kvco and its noise, and the pump trim has no room left for the loop gain (its top is 1.55 times trim 8).
- Slow second path: a separate varactor on a node that moves only over milliseconds. The main loop keeps its Kvco and window, and the slow path can span the drift with margin. We chose this.

## Design

| Port | Use |
|---|---|
| vdd, vss | supply |
| vctrl | control voltage, gate input only |
| preset | 1 holds `vslow` at 0.5 of vdd through the hold switch |
| pd | 1 opens the supply switch, so the references, the bias and the integrator carry no current, and `vslow` falls to vss through the hold switch |
| vslow | output, to the wells of the slow varactor |

`samdip_slow` is a transconductor on a 20 pF MIM. An NMOS pair, each side on its own 100 nA sink, has 2 MOhm between its sources, so the resistor sets most of the transconductance. PMOS diodes take the two drain currents, and copies about 250 times smaller (two L = 16 devices in series) put the difference on `vslow`, the second side through an NMOS mirror. A res_high_po divider gives 0.5 and 0.47 of vdd. The references and the bias hang from a PMOS switch on `pd`.

| Device | Size | Reason |
|---|---|---|
| Divider | res_high_po 30k, 1.8k and 28.9k | 0.5 and 0.47 of vdd, 15k at the upper tap settles 20 pF within BIAS |
| Bias | res_xhigh_po 1.2 MOhm into an nfet_01v8 diode, L = 4, W = 10 | about 1 uA, mirrored 1:10 into each side's sink |
| Input pair | nfet_01v8_lvt, L = 2, W = 2 | low Vt keeps the vctrl side working down to 0.5 V |
| Degeneration | res_xhigh_po 2 MOhm | transconductance nearly independent of the bias, linear over about 0.2 V |
| Loads | pfet_01v8, L = 1, W = 8 | short and wide against the copies, for the ratio |
| Copies | pfet_01v8 and nfet_01v8, W = 1, two of L = 16 in series | 1/256 of a load by size, and a DC gain near 100 from the long channels |
| Integrating capacitor | four 50 um MIMs, 20 pF | time constant near 3.5 ms with about 5.8 nS |
| Hold switch | nfet W = 2 and pfet W = 4, L = 0.5 | with the divider's 15k, settles 20 pF within BIAS; both ends stay 0.3 V inside the rails, so the off switch leaks through its junctions alone |
| Slow varactor | ten cells a side of the tuning varactor, wells on `vslow` | spans 6.3 to 8.1% over 0.3 to 1.3 V (table below), more than the drift and a band step |
| Fixed capacitor | two 6.8 um MIMs, from 11.38 um | gives back the slow varactor's capacitance at its mid level |

The wells sit on `vslow` with no series resistor. A resistor like the tuning varactor's 1.23 kOhm would put white noise on the wells through about twice Kvco, while the 20 pF already takes the pumped charge.

The usable range of `vslow` is 0.3 to 1.3 V. Above about 1.3 V, at ss, 1.71 V and 105 C, a larger version of this varactor (16 cells) turned over and its frequency fell again as the channel inverted, which would turn the slow loop's feedback positive. The integrator keeps its transconductance with its output held at 0.3 and at 1.3 V (the bench's offset runs), so the range is set by the varactor, not by the output.

Both mid levels follow vdd, like the tank's common mode. With them, the drift of a held band at mid is about 1.5% from the cold, low-supply end to the hot, high-supply end at tt (band 6, 3.2527 to 3.2022 GHz, vco bench, drift runs), against about 4.2% for the oscillator before the slow path with vctrl fixed at 0.85 V.

## Results

Schematic, vco bench, `signoff sim signoff/samdip.toml vco --corner C` at b7814f4, one thread each on a shared 8-core host. The drift runs place the oscillator at the corner's process and passives at -40 C with 1.71 V and at 105 C with 1.89 V, with `option temp` and the supply sources altered in one deck. At each end BAND's band is the highest band at or above 3.2 GHz with vctrl and `vslow` at mid. At the other end the bench finds the `vslow` at which that band reaches 3.2 GHz with vctrl at mid, and `drift_margin_mv` is the least distance from it to 0.3 or 1.3 V.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift_margin_mv (row at least 50) | 202.3 | 268.0 | 121.3 |
| Band kept at the cold, low-supply end and at the hot, high-supply end | 7, 6 | 6, 5 | 8, 6 |
| `vslow` for 3.2 GHz at the hot end and at the cold end (V) | 1.098, 0.666 | 1.032, 0.576 | 1.179, 0.626 |
| slow_span_cold_pct, slow_span_hot_pct (0.3 to 1.3 V) | 7.89, 6.76 | 8.14, 6.94 | 7.76, 6.34 |
| slow_gain_mhz_per_v, at mid on the centre band | 272.5 | 226.9 | 286.6 |
| kvco_local_mhz_per_v, for comparison | 166.3 | 115.3 | 172.0 |
| slow_time_us | 3481 | 4040 | 2645 |
| slow_slew_v_per_s, vctrl 0.3 V from mid | 68.7 | 59.4 | 93.5 |
| slow_mid_v | 0.904 | 0.850 | 0.954 |
| slow_offset_mv, worst over -40 to 105 C and 0.3 to 1.3 V | 8.66 | 7.79 | 9.31 |
| slow_offset_temp_shift_mv, 27 to 105 C | 0.70 | 0.72 | 0.77 |
| slow_settle_mv, 2 us of preset after pd | -3.46 | -11.61 | -0.49 |
| slow_pd_current_na | 1.15 | 7.10 | 0.28 |
| slow_noise_10k_nv (nV/sqrt(Hz)) | 18.97 | 17.73 | 23.03 |
| CPU of the drift and integrator decks (s) | 112.6 | 110.3 | 102.9 |

The spans are the frequency at 1.3 V over that at 0.3 V, less one, at the band kept at that end with vctrl at mid. The bench's `ngspice_cpu_s` is 376, 363 and 360 s at tt, ss_hot and ff_cold.

The bench runs the two ends where temperature and supply push the frequency the same way, since heating and a higher supply both lower it. A scratch copy of the drift deck with all four ends and all twelve pairs, at ff_cold (the least margin) with the bench's ngspice settings, gave the same 121.3 mV for that pair and at least 216.8 mV for every other pair.

## With the n-diffusion bias

The figures above were taken with the first bias generator. With `samdip_bias` on its n-diffusion resistor (17.0 to 23.2 uA over every crossing, the note on the bias design), the vco benches that `make model-params` ran for the parameter files at be71d81 give:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift_margin_mv (row at least 50) | 283.2 | 300.2 | 291.1 |
| Band kept at the cold, low-supply end and at the hot, high-supply end | 7, 6 | 6, 5 | 8, 7 |
| `vslow` for 3.2 GHz at the hot end and at the cold end (V) | 1.017, 0.693 | 1.000, 0.632 | 1.009, 0.742 |
| slow_span_cold_pct, slow_span_hot_pct | 7.78, 7.44 | 7.80, 7.22 | 7.77, 7.66 |
| slow_gain_mhz_per_v | 276.1 | 241.4 | 288.0 |
| kvco_local_mhz_per_v | 168.1 | 128.7 | 171.4 |

The held current takes the least margin from 121 to 283 mV, since `vslow` now travels 0.27 to 0.37 V between the ends instead of up to 0.55 V.

## Loop

The main loop holds its phase while `vslow` moves only by ramping vctrl the other way, so the pump must deliver a mean current. In steady state the phase error in time is

te = Ctot x (Kslow / Kvco) x (dvslow/dt) x Tref / Icp,

with Ctot = C1 + C2 = 35.7 pF and Tref = 10 ns. A time constant of 50 to 200 us would give 46 to 12 ps for a band step of 0.3 V at tt, so the slow path runs at about 3.5 ms instead. After a lock 0.3 V from mid the integrator slews at its full output current. With the slew and Kslow above, and Icp and Kvco at the trim and band that the pump bench calibrates (`signoff sim signoff/samdip.toml pump --corner C --samples 0`, tt at 89c776b, ss_hot and ff_cold at e7f6786, all with this oscillator), te is:

| Corner | Trim, Icp | Kvco at lock | te |
|---|---|---|---|
| tt | 6, 72.97 uA | 173.8 MHz/V | 0.53 ps |
| ss_hot | 10, 77.46 uA | 117.8 MHz/V | 0.53 ps |
| ff_cold | 5, 84.43 uA | 179.4 MHz/V | 0.63 ps |

Those pump runs met their rows (static phase 24.6, 31.3 and 15.2 ps, spur -84.5, -91.9 and -83.2 dBc).

The effective time constant of the slow loop is the integrator's times Kvco over Kslow, 2.1 ms at tt. The slow loop therefore sits far below the main loop's 2.3 MHz bandwidth and is still far quicker than the die's temperature.

## Noise and leakage

- Noise: `.noise` of the integrator at tt gives 19 nV/sqrt(Hz) on `vslow` at 10 kHz, falling as 1/f (0.23 nV/sqrt(Hz) at 1 MHz). Through Kslow = 272 MHz/V and the main loop's high-pass (natural frequency about 3.4e6 rad/s and damping about 1.3, from Icp, Kvco, C1, C2 and R1 at tt), it adds about 5 fs rms from 10 kHz to 50 MHz. This is an estimate, integrated outside the bench from a scratch copy of its noise run (19 nV/sqrt(Hz) at 10 kHz, as the bench), not a bench figure. The model bench now carries this noise as the jitter source `slow`, with the slow varactor cells as its load, and gives 17.9 nV/sqrt(Hz) at 10 kHz, 290.8 MHz/V and 5.2 fs at tt at commit 8a93dd3 (the jitter document, Slow path).
- Leakage: the integrator's input offset moves by at most 0.77 mV from 27 to 105 C at any corner (`slow_offset_temp_shift_mv`), which bounds what leakage does to vctrl at ff and ss. The whole offset, systematic included, stays within 9.3 mV over 0.3 to 1.3 V and -40 to 105 C.
- Hold: after pd and 2 us of preset, `vslow` is within 11.6 mV of its mid level (ss_hot, where the divider's res_high_po is high), 2.6 MHz at Kslow, under a tenth of a band step.

## Not done

- The loop model reads `slow_gain_hz_per_v`, `slow_time_s`, `slow_mid_v`, `slow_min_v` and `slow_max_v`, which `make model-params` takes from this bench's figures (`tools/slow_keys.sh`). The model bench characterises no slow path of its own, so its rows run without it. On the parameter files, `samdip-model lock` gives the same lock times with and without the slow keys (3.555 and 4.725 µs at tt and ss_hot, at be71d81).
- The loop bench with the slow path in the top was run at tt only (`signoff sim signoff/samdip.toml loop --corner tt --samples 0` at fb58642, 2481 CPU-s): lock_typical and lock_corners met, power 23.59 mW, model_agreement 2.84%. Its runs last microseconds, so `vslow` stays at its mid level there, and no transient of the whole loop shows `vslow` taking a drift.
- No mismatch run was made on `samdip_slow`. A random offset of the pair moves vctrl's resting point by the same amount.
- The bandwidth and peaking at the drifted lock points, and a logic-bench ramp case, are still to come.
