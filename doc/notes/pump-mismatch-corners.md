# Static phase mismatch at ss_hot

`static_phase_mismatch` holds the worst of 20 mismatch samples of the pump bench to 50 ps, and runs at tt alone. `make mismatch-corners` runs the same samples at ss_hot and ff_cold (see the mismatch runs at every corner).

## Failure

At 96e7053 the 20 samples at ss_hot gave 19.5 to 61.1 ps, worst in sample 20 at 1.2 V, over the row's 50 ps. The nominal run there gave 31.5 ps. With the idle buffer's offset cut (94843a1, see the note on the idle buffer's offset) the nominal fell to 26.1 ps and the worst sample to 56.0 ps, still in sample 20. The spread hardly moved (10.9 and 10.7 ps).

With the n-diffusion bias and the slow path (2d7f3dc) the nominal is 26.6 ps and the worst sample 53.2 ps, now sample 8, with a spread of 9.4 ps (`make mismatch-corners MISMATCH_BENCHES=pump MISMATCH_CORNERS=ss_hot MISMATCH_CORES=2`, schematic with the extracted divider). At ff_cold the same circuit (4717f84) gives 12.1 ps nominal and 29.4 ps worst, within the aim.

## Cause

A sample shifts the offset at all three control voltages by nearly the same amount. At 96e7053, sample 20 sat 24 to 30 ps above the nominal at each of 0.5, 0.85 and 1.2 V, and sample 5 21 to 23 ps below. So the random part is a fixed timing or charge offset, not a slope.

We reran the bench's zero-charge deck at 0.85 V, outside the bench, for three samples' draws (the samples' own headers and band and trim, ss_hot, 94843a1) with the mismatch of one block turned off at a time (`mismatch_factor` set to 0 inside that block's subcircuit):

| Sample | All blocks | Pump off | Detector off | Bias, filter, oscillator and divider off | None |
|---|---|---|---|---|---|
| 20 | 43.5 ps | 37.3 ps | 19.2 ps | 44.0 ps | 13.4 ps |
| 7 | 33.4 ps | 24.1 ps | 23.5 ps | 32.7 ps | 13.4 ps |
| 5 | −6.8 ps | −5.0 ps | 12.6 ps | −7.4 ps | 13.9 ps |

The detector's own mismatch moved these samples by +24.3, +9.9 and −19.4 ps, the pump's by +6.2, +9.4 and −1.8 ps, and the other blocks by under 1 ps. The detector is built of devices 0.42 to 4 um wide at L = 0.15, and a difference between the delays from `ref` to `up` and from `fb` to `dn` moves the lock point one for one (see the note on reference and feedback path mismatch, where six draws at tt already spread that delay from −4.1 to +5.2 ps).

## Device sensitivities

To find the devices behind the detector's share we shifted the threshold of one device at a time by 10 mV (a −10 mV source in series with its gate) and reran the zero-charge search of the bench's 1.2 V deck, nominal, ss_hot, 2d7f3dc (band 6, trim 8). The search alone was run, without the bench's verification step, so its zero reads about 3.5 ps above the bench's figure (30.05 against 26.55 ps). Each slope was multiplied by the device's threshold sigma from the kit's mismatch term (3.36 mV·µm over √(WL) for nfet_01v8, with the kit's small-geometry factors, and 5.86 mV·µm for pfet_01v8). The slope is the change of the zero per mV of that gate shift. This was a scratch deck, not kept in the project, and took about 10 minutes on 2 cores for 74 devices.

| Device | Role | W / L (µm) | Sigma (mV) | Slope (ps/mV) | Share (ps) |
|---|---|---|---|---|---|
| XM11 | clears `up_rise_arm` in the reset | 0.84 / 0.15 | 24.3 | −0.250 | −6.1 |
| XM63 | nfet of the DN transmission gate | 1 / 0.15 | 20.4 | −0.271 | −5.5 |
| XM19 | clocked nfet of the DN flop | 1.26 / 0.15 | 16.5 | −0.207 | −3.4 |
| XMde (pump) | driver of the DN idle switch | 1.5 / 0.15 | 14.1 | −0.236 | −3.3 |
| XM17 | clears `dn_rise_arm` in the reset | 0.84 / 0.15 | 24.3 | +0.119 | +2.9 |
| XM18 | pull-up of `dn_rise_n` | 1.26 / 0.15 | 13.5 | −0.203 | −2.7 |
| XM55 | nfet of the UP transmission gate | 1 / 0.15 | 20.4 | −0.124 | −2.5 |
| XM49 | OR pull-up of `up_or` | 3 / 0.15 | 8.7 | −0.280 | −2.5 |
| XM61 | nfet of the `dnb` inverter | 1.2 / 0.15 | 17.2 | −0.136 | −2.3 |
| XM51 | OR pull-down of `up_or` | 2 / 0.15 | 11.2 | −0.202 | −2.3 |

The root sum of squares is 11.7 ps over the 46 detector devices tried and 5.6 ps over the pump's 28 (drivers, switches, mirrors and the idle buffer), 13.0 ps in all, against 10.2 ps measured at 1.2 V. The sum is a little high, but the ranking agrees with the block split above. The arm-clearing pair XM11 and XM17 is a quarter of the variance and the two transmission-gate nfets a fifth. Twins do not have equal slopes, most likely because at 1.2 V the pulse ends of UP and DN reach the pump's PMOS and NMOS switches differently.

## Attempt 2: wider arm-clearing nfets

We tried several sizings in the same scratch deck, on the nominal and on the draws of samples 5, 8 and 20 (their own headers, band and trim), all at ss_hot and 1.2 V, zero of the search alone in ps:

| Sizing | Nominal | Sample 5 | Sample 8 | Sample 20 |
|---|---|---|---|---|
| As drawn | 30.05 | 48.18 | 60.64 | 31.62 |
| XM11, XM17 at W = 2.52 | 28.71 | 44.29 | 54.21 | 29.80 |
| XM11, XM17 at W = 4.2 | 26.18 | 42.23 | 51.62 | 25.33 |
| XM11, XM17, XM12, XM18 at W = 2.52 | 36.84 | 46.25 | 59.11 | 40.93 |
| Transmission gates at W = 2, L = 0.3 | 36.03 | 51.55 | 65.10 | 38.44 |
| Both of the last two | 46.07 | 51.06 | 63.34 | 49.71 |

Widening the pull-ups XM12 and XM18 or the transmission gates moved the nominal up by 6 to 7 ps, which cost more than the smaller spread gained. Widening XM11 and XM17 alone lowered the nominal and the samples' distance from it together. At 0.5 V, W = 4.2 moved the nominal from −2.50 to −6.15 ps and sample 8 from 24.52 to 16.32 ps. We took W = 4.2 for both (585af9a).

The pump bench with nominal devices met its rows at the three corners (`signoff sim signoff/samdip.toml pump --corner tt,ss_hot,ff_cold --samples 0 -j 2`, 585af9a, schematic with the extracted divider). The figures before are from the nominal run of the mismatch record at 2d7f3dc, at ss_hot alone.

| Figure | tt | ss_hot, before / after | ff_cold |
|---|---|---|---|
| Band, trim | 6, 5 | 6, 8 / 6, 8 | 6, 5 |
| Static offset at 0.5 / 0.85 / 1.2 V (ps) | −0.85 / 4.54 / 19.86 | −3.06 / 11.64 / 26.55, −6.32 / 8.47 / 23.55 | −0.95 / 2.78 / 12.22 |
| `static_phase` (ps, at most 50) | 19.86 | 26.55 / 23.55 | 12.22 |
| `spur` (dBc, at most −40) | −84.9 | −93.6 / −92.9 | −83.8 |
| `reset_ps` | 207.2 | 267.1 / 268.7 | 165.2 |
| `path_mismatch_ps` | 1.19 | 1.76 / 1.65 | 0.84 |
| `complement_skew_ps` | 4.7 | 8.3 / 8.3 | 6.8 |
| `hold_delay_ps` | 625.0 | 745.7 / 824.7 | 474.7 |
| `far_duty44` | 0 | 0 / 0 | 1 |
| Bench CPU (s) | 273 | 258 / 261 | 287 |

The 20 samples at ss_hot (e5dabc1, the same circuit) gave a worst sample of 46.3 ps, again sample 8, against 53.2 ps before, with the spread down from 9.4 to 8.0 ps and the mean from 28.7 to 25.5 ps (see the mismatch runs at every corner). That is within the row's 50 ps but not within the aim of 40 ps.

The change also set `far_duty44` at ff_cold. With the 44/56 reference at its settled offset, `far` rose within the cycles read (at 62 ns). The same deck with the arm-clearing nfets at 0.84 µm kept `far` low (settled offset −299.3 ps), and at W = 2.52 it rose as well. The peak of `window` was 0.905 V in all three, so the wider pair moves the flop's sampling rather than the window itself. The delayed reset now carries five times the gate area through XR1, but a scratch run with XR1 at half its length (W = 4.2) still let `far` rise, so that load alone is not the cause, which we did not find. The hold delay at ss_hot grew from 745.7 to 824.7 ps, inside the 1 ns that the hold decks allow. Because the aim was missed and a detector figure was lost, the nfets are back at 0.84 µm (4717f84), and the circuit is that of 2d7f3dc.

## What is left

- The arm-clearing pair is the largest lever on the spread. Before it is widened again, the margin of `far` at a 44/56 reference at ff_cold must be measured (a sweep of the settled offset, with the pair at 0.84 and at 4.2 µm), and the path by which the pair moves the flop's sampling found.
- The transmission-gate nfets are the second lever, but any change there moves the systematic offset by several ps and needs the complement skew rerun.
- Even with the spread at 8 ps, a worst sample within 40 ps needs the nominal at 1.2 V below about 17 ps, so the slope with vctrl (see the note on the idle buffer's offset) must come down as well.
