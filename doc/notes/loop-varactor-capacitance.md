# Varactor capacitance on vctrl

The varactor cells of `samdip_vco` have their sources, drains and n-well on vctrl, so the loop filter sees their capacitance beside C2 (0.7 pF). The settling run's fitted oscillator had none, so its loop had a higher second pole and a different step response from the transistors'.

## Measurement

The loop bench measures the capacitance at each corner with two more runs of its tuning deck, the chosen band at the control voltage that gives 3.2 GHz on the tuning curve. One run holds the control source. The other steps it by 20 mV at 14 ns, and a 0 V probe between the filter and the oscillator's vctrl pin gives the charge into the pin. `benches/loop/cvar.awk` takes the mean charge and the mean vctrl over whole oscillator cycles, before the step and from 20 ns to the end at 26 ns, and divides the change in charge by the change in vctrl, both taken against the held run.

The held run is needed because the oscillator is still settling after start-up. In the held run alone vctrl wandered by about 1 mV and the pin's charge by about 2 fC, and the stepped run alone gave 0.66 pF where the difference gives 0.78 pF (band 6 at 0.863 V, tt). Starting the second window at 17 or 23 ns in place of 20 ns moved the result by under 0.1%.

The bench prints `cvar_pf`, and the fitted oscillator carries it from vctrl to vss.

| Corner | cvar_pf | vctrl (V) |
|---|---|---|
| tt | 0.787 | 0.837 |
| ss_hot | 0.759 | 0.669 |
| ff_cold | 0.882 | 0.868 |

## Effect on the settling run

Both columns below are at tt. The run without the capacitance also used the earlier fit, from tuning runs measured before the frequency had settled (see the note on the fitted oscillator), which moves the control voltage but hardly the loop's dynamics. With the capacitance the settling run settles more slowly and sits closer to what the whole deck showed before (mean -22.5 ps, wander 3.0 ps, settled after 1.54 us in the swap runs):

| Settling run at tt | Without | With |
|---|---|---|
| mean (ps) | 2.7 | -11.8 |
| wander (ps) | 0.8 | 2.7 |
| settled after (us) | 0.51 | 0.97 |
| step residual at 3.4 to 3.5 us (ps) | -21.9 | -9.3 |
