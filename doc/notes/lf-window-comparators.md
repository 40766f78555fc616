# Window comparators on vctrl

The loop filter now holds two comparators that tell the logic when vctrl has drifted near an end of its 0.5 to 1.2 V window after calibration (the design review, DR16). `vlow` is high below about 0.60 V and `vhigh` above about 1.10 V at 1.8 V. The logic turns them into the WINDOW register and the `window` pin.

## Design

- The references are two new taps on the preset ladder, `low_ref` at 0.333 of VDD in the bottom segment and `high_ref` at 0.611 of VDD in the top one. The thresholds therefore follow the supply as the preset levels do, and the ladder's 50 µA costs nothing more.
- Each tap splits one resistor into two, and each piece has its own contacts. A `res_high_po` of width 1 has about 386 Ω of contacts beside 324 Ω a square, so each new piece is shortened by that amount. The preset levels then stay within 0.2 mV of the ladder before the split at all three corners (table below).
- Both comparators are the same circuit: a low-Vt NMOS pair (W/L = 2/1) with a PMOS mirror load, a PMOS gain stage on a current sink and an inverter, so the output swings rail to rail. Low-Vt devices keep the tail in saturation with 0.57 V on the gates (ss_hot). `vlow` puts `low_ref` on the mirror's diode side and vctrl on the output side. `vhigh` puts them the other way round.
- The bias is a long PMOS (W/L = 0.42/20) with its gate on `pd`, feeding an NMOS diode whose current the tails copy and the gain stages' sinks halve. The diode takes 0.54 µA at tt, 0.37 µA at ss_hot and 0.79 µA at ff_cold (vctrl at 0.85 V, a 0 V source in series with the diode in a copy of the filter). Its accuracy does not matter.
- Hysteresis comes from a small mirror branch (W/L = 0.42/4, a fifth of the mirror) that is switched onto the output side while the output is high. It holds the output with a fifth more current, which gives about 20 mV.
- vctrl sees two gates and nothing else. The vctrl current is the same as before the comparators to within 0.01 pA at 0.4, 0.85 and 1.3 V at every corner. The gates add 17 fF: the pump bench's filter deck (`benches/pump/filter.sp` at tt, run alone on the header of `tools/window/corners.sh`) gives C2 as 0.733 pF against 0.716 pF before, with R1 and C1 unchanged.
- With `pd` high the bias PMOS is off, the diode is pulled to ground, and each first-stage output is pulled low, so the gain stages pull high and both outputs are 0.

## Thresholds and currents

From `make window-corners` at 15a19d1 (the filter of 7b71e5f), on the schematic, with headers written by `tools/window/corners.sh` (process, resistor and capacitor corner, temperature and supply of each sign-off corner). vctrl falls from 0.85 to 0.4 V in 10 µs and rises to 1.3 V in 20 µs, and each trip point is vctrl where the output crosses VDD/2.

| Corner | low_ref | vlow sets | vlow clears | high_ref | vhigh sets | vhigh clears |
|---|---|---|---|---|---|---|
| tt, 1.80 V | 0.600 V | 0.596 V | 0.617 V | 1.100 V | 1.104 V | 1.084 V |
| ss_hot, 1.71 V | 0.571 V | 0.565 V | 0.589 V | 1.044 V | 1.049 V | 1.028 V |
| ff_cold, 1.89 V | 0.630 V | 0.626 V | 0.647 V | 1.156 V | 1.160 V | 1.140 V |

The hysteresis is 19 to 24 mV, and each comparator trips 3.6 to 6.2 mV beyond its tap, on the outer side. The model's characterisation writes the set points as `window_low_v` and `window_high_v`.

With mismatch at tt (`make window-mismatch` at d83f9ad, 20 samples with seeds 1 to 20, kit mismatch models), vlow sets at 0.5948 V on average with a sigma of 5.1 mV (0.585 to 0.603 V), and vhigh at 1.1013 V with a sigma of 6.4 mV (1.091 to 1.112 V). The hysteresis holds in every sample.

The same run at ss_hot (`make window-mismatch WINDOW_CORNER=ss_hot` at 1a13957, the filter's circuit as at 7b71e5f, schematic) gives the spread below. It is not part of CI. The 20 samples took about 80 s on one core of the 8-core AMD EPYC host.

| ss_hot, 20 samples | Mean | Sigma | Lowest | Highest | Nominal |
|---|---|---|---|---|---|
| vlow sets | 0.5639 V | 5.2 mV | 0.5540 V | 0.5722 V | 0.5650 V |
| vlow clears | 0.5882 V | 4.7 mV | 0.5777 V | 0.5959 V | 0.5887 V |
| vhigh sets | 1.0464 V | 6.5 mV | 1.0357 V | 1.0577 V | 1.0493 V |
| vhigh clears | 1.0243 V | 6.4 mV | 1.0145 V | 1.0344 V | 1.0275 V |

The hysteresis holds in every sample, 22.7 to 26.5 mV for vlow and 19.3 to 23.5 mV for vhigh. The sigma is about that at tt. Note that vlow's set point spreads over 0.554 to 0.572 V, across the 0.557 to 0.573 V at which the first lock can sit at ss_hot (design review DR27), so on a real part vlow can be set at the first lock on any of bands 4 to 8. The logic therefore arms the window flag only once vctrl has been inside the window, or after a time limit that the note The window flag rose at the first lock derives with these spreads. Mismatch was not run at ff_cold.

The supply below is the filter's current less the ladder's, for both comparators and the bias together, at three held control voltages.

| Corner | vctrl 0.4 V | 0.85 V | 1.3 V | pd = 1, whole filter |
|---|---|---|---|---|
| tt | 1.43 µA | 2.19 µA | 1.89 µA | 2 nA |
| ss_hot | 1.10 µA | 1.53 µA | 1.33 µA | 14 nA |
| ff_cold | 1.92 µA | 3.15 µA | 2.70 µA | 1 nA |

With `pd` high both outputs stay below 8 µV (7.4 µV at ss_hot).

| Corner | Preset low, mid, high before the split (96e7053) | After |
|---|---|---|
| tt | 0.70196, 0.84598, 1.00799 V | 0.70196, 0.84602, 1.00808 V |
| ss_hot | 0.66729, 0.80358, 0.95699 V | 0.66712, 0.80357, 0.95717 V |
| ff_cold | 0.73656, 0.88837, 1.05903 V | 0.73675, 0.88846, 1.05902 V |

The before column is `bash tools/window/corners.sh DIR FILTER` with the filter of 96e7053.

## First hysteresis too wide

The first hysteresis branch was half the mirror (W/L = 0.5/2). It gave 32 mV at tt, 38 mV at ss_hot and 27 mV at ff_cold, because the pair is not deep in weak inversion, where a ratio of 1.5 would give nUt ln 1.5 (about 15 mV at 27 °C). A branch of a fifth brought it to 19 to 24 mV.

## Simulation cost

The comparators add 27 MOSFETs to every deck that holds the filter, including the oscillator decks and the loop deck. They sit still while the loop runs. The pump bench's oscillator deck at tt (band 6 at 0.85 V, run for 80 ns instead of 16 ns, 12,820 time points either way) took 20.8 and 20.7 s of CPU before and 20.8 and 17.0 s after, two runs each on one core of the same host, so no change was seen within the host's noise. The loop bench itself was not rerun. The window run adds about 3.5 s of CPU to each characterisation.
