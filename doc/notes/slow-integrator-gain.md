# Slow integrator gain and time constant

Three problems came up while sizing `samdip_slow` and the slow varactor. Each was found in runs of the cell or the oscillator alone at tt, ss 105 C and ff 105 C, outside sign-off and without the bench's ngspice settings (which move the oscillator's frequencies by about 0.4%).

## Output copies

The first version copied each load 40:1 with a W = 0.42 PMOS against a W = 16.8 load, both L = 4, with 10 MOhm between the sources and 200 nA a side.

- Cause: the narrow copy carried 39 nA of a load's 140 nA, a ratio of 3.6 in place of 40, so the transconductance was 37 nS at tt in place of 5 nS. The copies' output conductance (3.7 nS for the NMOS) left a DC gain of about 9, so vctrl's resting point moved by 140 mV over the range of `vslow`.
- Fix: the ratio is now set by length as well as width (W = 8, L = 1 loads against W = 1 copies of two L = 16 devices in series, since the models stop at L = 16 for these devices), and the degeneration is 2 MOhm at 100 nA a side. The transconductance is 4.6 to 7.5 nS and the resting point moves by about 10 mV from 0.3 to 1.3 V.

## Time constant

- Cause: a slow loop of 50 to 200 us makes vctrl ramp fast enough that the pump needs a mean current, which is a phase error of 12 to 46 ps for a band step of 0.3 V at tt (te = Ctot x (Kslow / Kvco) x dvslow/dt x Tref / Icp).
- Fix: about 3.5 ms at tt with 20 pF, and a slew of about 70 V/s, which hold the error to 0.53 to 0.63 ps over the corners.

## Varactor turn-over

- Cause: a 16-cell slow varactor at ss, 1.71 V and 105 C reached its highest frequency near `vslow` = 1.3 V and fell above it, as the channel under the gate inverted. Past that point the slow loop's feedback turns positive.
- Fix: ten cells a side, which still span 6.3 to 8.1% over 0.3 to 1.3 V at both temperature ends, and a usable range that ends at 1.3 V. The ten-cell group at ss, 1.71 V and 105 C (band 5) peaks between 1.3 and 1.4 V (3.394 and 3.395 GHz) and falls to 3.387 GHz at 1.5 V, so 1.3 V is the highest end that keeps the slope positive there. The drift row reads the distance to 1.3 V.
