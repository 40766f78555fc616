# Shorter pre-run for the ten-cycle run

## Problem

The ten-cycle run of the loop bench paused at 160 ns and fitted its feedback edges from 100 ns. The pre-run was that long because of the varactors' lift. vctrl and C1's zero node started together at the control voltage, the tank lifted vctrl as it started, and the lift drained into C1 for over 100 ns. The pre-run held 25,620 of the run's 48,191 time points, and the design review asks for it to be shortened (DR20, CI cannot finish on a two-core host).

## Lift at tt

A 12 ns run of the whole deck at tt (band 5, trim 6, vctrl and zero at 0.67554 V, pump off) shows the lift directly. vctrl rose by 40.8 mV within 3 ns and then fell by about 1 mV a nanosecond, while the zero node rose by 0.05 mV a nanosecond. Charge is kept on the two nodes, so a straight-line fit of vctrl against zero over 4 to 10 ns gives the lift before any drained, 43.2 mV, and C1 over the capacitance on vctrl, 21.4. The drawn values (C1 35 pF, C2 0.70 pF, `cvar_pf` 0.86 pF and about 60 fF of wire and pump) give 21.6. Fits over 3 to 8 ns and 5 to 10 ns gave 43.3 and 43.1 mV. The drain's time constant is about 38 ns.

The tuning and varactor runs cannot give the lift, although they record `i(vprobe)` and vctrl. Their records start at 8 ns, and by then the 1 kOhm source has refilled vctrl, so the charge of the start-up is not in them.

## Fix

- The bench runs the whole deck for 10 ns from the control voltage with the pump off (`check-lift`), and `benches/loop/lift.awk` fits the lift over 4 to 9.5 ns. The bench prints `check_lift_mv` and `check_c1_ratio`.
- The ten-cycle run starts the zero node at the control voltage and vctrl lower by the lift, so the lift leaves the two together.
- The run pauses at 70 ns and fits the edges from 30 ns. The release, the first reference edge, the end and the power window move 90 ns earlier with it (85, 71, 210 and 95 to 210 ns), so the check still runs ten reference cycles and one more feedback period after them.

## Open-loop runs

Both runs below are the whole deck at tt with the pump off, made from the ten-cycle deck in the run folder of `signoff sim signoff/samdip.toml loop --corner tt` at a1f1906 (schematic, with the extracted divider), one ngspice each on cores 4 and 5 of the shared 8-core host. The old start is the paused run's own record to its pause at 160 ns. The lifted start ran to 230 ns with vctrl at 0.63229 V and the zero node at 0.67554 V, from a first fit of the lift (43.25 mV).

| Feedback cycle from | Old start, period less 10 ns (ps) | vctrl (V) | Lifted start, period less 10 ns (ps) | vctrl (V) |
|---|---|---|---|---|
| 7 ns | -16.80 | 0.7076 | 2.43 | 0.6731 |
| 27 ns | -9.07 | 0.6942 | 2.10 | 0.6739 |
| 47 ns | -4.98 | 0.6866 | 1.78 | 0.6742 |
| 67 ns | -2.67 | 0.6824 | 1.65 | 0.6745 |
| 107 ns | -0.69 | 0.6787 | 1.52 | 0.6747 |
| 147 ns | -0.05 | 0.6775 | 1.48 | 0.6747 |
| 187 to 217 ns | | | 1.45 to 1.48 | 0.6746 to 0.6747 |

With the old start the error drifts by 17 ps a cycle at first. The old fit over 100 to 160 ns gave -0.31 ps a cycle, and the drift still fell toward zero after it. Fits from 60 or 40 ns with that start gave -0.86 and -1.37 ps. With the lifted start vctrl begins 2.4 mV below the zero node and the drift moves by only 1 ps in all. The lift is thus about 2 mV smaller when vctrl starts 43 mV lower. We take this to come from the varactors' curve, but did not check it. vctrl then stays about 0.5 mV below zero from 110 ns on.

From the lifted run we fitted the edges (crossings of 0.9 V, found by our own script) over several windows and compared the fit with the run's own edges over the ten compared cycles:

| Pause, fit from (ns) | Fitted drift (ps) | Drift over the ten cycles (ps) | Error in the free figure (ps) | Error at the compared edge (ps) |
|---|---|---|---|---|
| 60, 20 | 1.94 | 1.48 | 4.5 | 0.97 |
| 70, 30 | 1.80 | 1.47 | 3.2 | 0.70 |
| 80, 40 | 1.71 | 1.47 | 2.4 | 0.54 |
| 80, 20 | 1.82 | 1.47 | 3.5 | 1.02 |

We chose a pause at 70 ns with the fit from 30 ns. The 40 ns window always holds at least four feedback edges, as the fit needs. The fitted drift is about 0.3 ps a cycle too large there, so the free figure is 3 ps too large over the ten cycles and the pulled figure 3 ps too strong. The old start was not run open-loop over its compared cycles, but its last pre-run cycles (-0.13 and -0.05 ps) put the old fit about 0.25 ps a cycle too negative, on the safe side. Both are small beside the 40 ps that a fifth of the start error asks for.

## Not tried

We did not fit the drain as an exponential. With the lifted start little is left to drain, and an exponential on four or five edges would add a fitted parameter to the plan. A hold on vctrl through 100 Ohm until 45 ns had been tried before and made the pre-run slower after it let go.

## Result

Schematic with the extracted divider, at tt (band 5, trim 6). Before is the paused run of a1f1906 rerun alone from its bench folder on one core of the shared host (load average 12 to 17). After is `taskset -c 4,5 signoff sim signoff/samdip.toml loop --corner tt` with this change on the same host, where the lift run and the ten-cycle run shared the two cores with the settling run and the characterisation.

| Figure | Before | After |
|---|---|---|
| check_lift_mv, check_c1_ratio | | 43.18, 21.24 |
| vctrl and zero at the start (V) | 0.67554, 0.67554 | 0.63236, 0.67554 |
| pause, fit from (ns) | 160, 100 | 70, 30 |
| check_drift_ps | -0.31 | 1.79 |
| check_start_error_ps (planned 200) | 199.7 | 197.8 |
| oscillator cycles per feedback cycle | 32 to 32 over 11 periods | 32 to 32 over 11 periods |
| first, last, free, pulled (ps) | 199.75, 82.71, 196.69, -113.98 | 197.79, 91.56, 215.69, -124.12 |
| check_correcting, locked | 1, 1 | 1, 1 |
| power_mw | 23.589 | 23.587 |
| lift run: time points, CPU (s) | | 1620, 23.1 |
| to the pause: time points, CPU (s) | 25620, 371.5 | 11220, 201.5 |
| ten-cycle run: time points, CPU (s) | 48191, 731.9 | 33791, 532.8 |
| lift run and ten-cycle run: time points | 48191 | 35411 |

The two runs take 27% fewer time points than the paused run before. CPU fell by 24%, from 731.9 to 555.9 s, but the two CPU figures were taken under different loads, so the time points are the better measure. From the pause on the run has the same 22,571 points as before.

The drift changed sign. With the lifted start vctrl settles near 0.6747 V, 0.8 mV below the control voltage, where the whole deck runs 0.015% slower than the tuning curve gives. With the old start the part of the lift left in C1, about 2 mV, made up for that by chance. The pulled figure is 10 ps stronger, of which about 3 ps come from the fitted drift, as above. The start error is 2.2 ps short of the planned 200 ps, against 0.3 ps with the old start. Up to the compared edge the feedback edges fell within 0.3 ps of the open-loop run's, so this is the error of the fit's extrapolation over 27 ns, larger than the 0.7 ps that our own edge finder gave on the open-loop record. ss_hot and ff_cold were not run.
