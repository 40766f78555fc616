# Tail filter, band-switch bias and control ripple

Three changes to `samdip_vco` answer the tail noise, the band-switch oxide and the ripple on vctrl. All figures here are from the schematic, vco bench, `signoff sim` on the vco bench at each corner with `samdip_divq` in the bench's cells, unless a run says otherwise.

## Tail filter

The tail mirrors the 20 uA of `ib` 200:1. Its gate now sits behind XRfilter (res_xhigh_po, 1.03 MOhm) with four 5 pF MIMs to vss, and with the tail's own gate the corner is near 7 kHz. The filter carries no DC, so the mirror ratio is unchanged.

- Cause: the gate followed the diode directly, so the noise of `samdip_bias` and of the diode went into the tank current at 200 times its size. The tank frequency moves with the tail current, so that noise became frequency noise.
- Fix: the RC on the gate. `fast` (new port after `pd`) turns on XMfast across the resistor, so the filter charges through about 1 kOhm while the bias starts. `pd` pulls both the diode and the filtered gate to vss, so the tail stops at once.
- Start-up: at tt with `fast` high, the tail current is within 1% of its final value 1.05 us after `pd` falls, inside the 2 us of BIAS. With `fast` low it takes 139 us, so the logic must hold `fast` high through BIAS. This is one run outside sign-off (bias and oscillator only, band 6, 0.85 V, steps of 1 ns that do not resolve the tank), and the diode's own 1/gm sets most of that time.

The bench gives the tail's Norton noise current from `.noise` at the balanced operating point, band nearest 3.2 GHz and vctrl 0.85 V. It counts `samdip_bias`, the diode, the filter, the switches on the gate and the tail. The pairs and the tank are left out, since they are the core's own noise. "Bypassed" is the same deck with `fast` high, which still leaves the 20 pF behind the switch.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail_noise_na_100k, filtered (nA/sqrt(Hz)) | 0.410 | 0.334 | 0.506 |
| tail_noise_na_1m | 0.049 | 0.051 | 0.048 |
| tail_noise_na_10m | 0.041 | 0.045 | 0.036 |
| tail_noise_bypass_na_100k | 6.10 | 6.25 | 5.83 |
| tail_noise_bypass_na_1m | 3.22 | 3.08 | 3.16 |
| pushing_khz_per_ua (per uA of tail current) | -35.9 | -36.6 | -40.0 |

Above 1 MHz the filtered figure is the tail's own channel noise. The density from 10 kHz to 50 MHz is in `tail_noise.csv` in the bench's run directory for the jitter estimate. Pushing comes from two transients with the reference 1 uA low and high, the tail current read from the tail device in each run.

## Band-switch bias

An off cell's nodes used to sit at vdd through 73 kOhm while its switch gate was at 0 V, and the tank swing rode on them. The old oscillator in the new deck puts 2.371 V from gate to drain at tt (band 6, 0.85 V, one run outside sign-off). The inverters that bias the cell nodes now run between two taps of a res_xhigh_po ladder, `midref` near 0.6 of vdd and `lowref` near 0.05 of vdd, which draws about 4.6 uA. An off cell's nodes swing around `midref`, inside the rails, and an on cell's nodes sit at `lowref`.

The first version drove the switch gates straight from the band bits. The tank's common mode at twice its frequency reaches an on switch's gate through the channel, and with the band bit behind 1 kOhm the gate rose to 1.821 V at tt (band 6, 0.85 V). Each gate is now divided to 0.92 of its bit (87 kOhm and 1 MOhm), so the gate with its ripple stays under 1.8 V at every corner. The on switch loses about 0.15 V of drive, and the least loop gain at ss_hot went from 2.852 to 2.843.

The bench takes the largest voltage from each switch gate to either channel end and to the body over the saved window of every run, all 16 bands at 0.5, 0.85 and 1.2 V. It also gives the largest Vgs of any off switch.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| oxide_max_v | 1.688 | 1.623 | 1.771 |
| VDD of the corner | 1.80 | 1.71 | 1.89 |
| switch_off_vgs_max_v (aim at most -0.3) | -0.467 | -0.384 | -0.562 |

With `midref` at 0.55 of vdd the off switches reached -0.285 V at ss_hot, so the tap moved to 0.6.

## Control ripple

The varactor cells have their gates on the tank and their wells on the control node. Their charge follows the swing, so they push charge into that node at twice the tank frequency, and the transistor loop showed 113 mV peak to peak on vctrl at tt. The wells now sit on `tune`, behind XRtune (res_high_po, 1.23 kOhm) from the `vctrl` port. The varactors' own capacitance holds `tune`, and with XRtune it makes a pole near 165 MHz at tt and 140 MHz at ff_cold, well above the loop's 10.5 MHz ripple pole. The ripple now stays on `tune`, 254 mV peak to peak at tt (band 6, one run outside sign-off), and the band table already carries its effect on frequency.

We first added a 0.2 pF MIM from `tune` to vss. In single runs at tt (band 6, 0.85 V, outside sign-off) it took the port ripple only from 7.4 to 6.0 mV and added 0.19 pF to the capacitance on vctrl, so it was left out.

The bench measures the ripple at the port with R1, C1 and C2 attached, at the band nearest 3.2 GHz and 0.85 V, from 10 to 12 ns. The old oscillator in the same deck gives 122 mV at tt (band 6, one run outside sign-off).

The capacitance at the port, `cvar_pf`, comes from the transient. vctrl is driven to 0.84 V at 12 ns and 0.86 V at 24 ns while the tank runs, and the charge drawn between the two is averaged over 4 ns windows so the ripple drops out. The same run without the steps is taken off, since the bias and the divider's coupling still settle slowly and their charge drift alone was worth up to 0.5 pF. The difference over 20 mV is the varactors and the wire, as the loop sees them. The old oscillator gives 0.78 pF by the same method at tt (band 6), so the series resistor leaves the loop's capacitance where it was.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| centre_band | 6 | 4 | 9 |
| vctrl_ripple_mv | 7.40 | 6.84 | 5.62 |
| cvar_pf | 0.800 | 0.729 | 0.921 |
| kvco_local_mhz_per_v, 0.84 to 0.86 V | 167 | 116 | 167 |

## Bench error found on the way

With vctrl set through 1 MOhm, the varactors' mean charge moved as the tank started, and the control node sat 48 mV above its set value through the measurement window (band 6, 0.85 V, tt, the old oscillator and bench). Every band frequency was therefore taken about 7 MHz high of its nominal vctrl. The bench now sets vctrl through 1 kOhm, prints the largest shift as `vctrl_shift_mv` (0.89 mV at tt), and the loop filter stays on the node for the ripple.
