# Bias generator

`samdip_bias` is a beta multiplier with a start-up circuit, a power-down input and seven PMOS output mirrors. Each output sources 20 µA into the diode-connected NMOS of its block, which mirrors it locally.

## Design

The core runs 5 µA in each branch. M1 (W/L = 1/4) and M2 (four units of M1) sit in strong inversion with Vov near 0.4 V, so the current follows 1/(µ·R²). The NMOS mobility falls with temperature, and the current stays flat only if R1 rises by about +2500 ppm/K. With `res_high_po` (+514 ppm/K) the first version rose by 64 to 78% from −40 to 105 °C.

R1 is now `res_generic_nd`, 1 × 307 µm (36.2 kΩ at tt). It has the steepest tempco of the kit's resistors that keep a narrow corner spread (+1422 ppm/K), so it takes out more than half of the rise. Its sheet resistance moves ±10% with the resistor corner, but the diffusion's width moves the other way with the transistor corner, so at 1 µm wide R1 is 5.3% high with ss_hot's corners and 5.8% low with ff_cold's (±14% for the poly). The mobility of those transistor corners cancels most of that, and the current at 27 °C differs by at most 3% between the three processes. Temperature sets most of the spread.

- PMOS units are W/L = 5/1. Each output is four units (nf = 4), so 20 µA nominal.
- We left the outputs uncascoded. The output sits 1.0 to 1.2 V below vdd, close to the Vsg of the diode device. At tt the output current moves by 0.65% over 0.5 to 0.8 V and 1.4% over 0.4 to 1.0 V at the load (DC sweep of the load voltage, the same as the first version).
- Supply sensitivity at tt is 7.1% from 1.6 to 2.0 V, about 1.8% per 100 mV (DC sweep, 7.3% for the first version with the same deck).
- The start-up circuit is a weak pull-up (XMS1) on node `su`, a sense device (XMS2) that pulls `su` low once the NMOS gate node rises, and a long kick device (XMS3) that pulls the PMOS gates down while `su` is high. In operation `su` sits near 10 mV and the kick is off. The kick is L = 6 (it was 4) because the new core reached 40.6 µA, 2.26 times its final current, at restart at ff_cold.
- `pd` = 1 lifts the PMOS gates to vdd, ties the NMOS gates low and holds `su` low, so every output goes to zero current. `pd` falling restarts the core through the same kick.
- The n-diffusion resistor brings two load-time notices from the kit's models into every deck that holds the bias, which the oscillator, divider and pump benches leave out of their fault scans (see the note on the bias resistor's kit notices).

The output noise is the same as before within 3%. From `.noise` at tt into the oscillator's diode, the output current noise is 0.21 nA/√Hz at 1 kHz, 0.091 at 6.3 kHz, 0.031 at 100 kHz and 0.020 at 1 MHz (0.21, 0.093, 0.032 and 0.019 for the first version). The oscillator's tail filter takes it out above 7 kHz.

## Spread

`benches/bias/spread.sh HEADER...` runs the operating point of the generator at 1.71, 1.8 and 1.89 V and at −40, 27 and 105 °C for each header's process and passives. `ib_vco` drives a diode like the oscillator's (`nfet_01v8_lvt`, W/L = 5/0.5) and the other outputs drive the start-up bench's diodes. The headers are the sign-off headers of tt, ss_hot and ff_cold, as `signoff sim signoff/samdip.toml BENCH --corner C` writes them into its run folder. The table is from commit 3cc3d40, schematic, nominal devices. The last column is the same deck on the first version (commit 96e7053).

| Process and passives | Supply | −40 °C | 27 °C | 105 °C | First version, −40 to 105 °C |
|---|---|---|---|---|---|
| tt | 1.71 V | 17.1 µA | 19.8 µA | 21.8 µA | 15.3 to 26.0 µA |
| tt | 1.80 V | 17.4 µA | 20.1 µA | 22.2 µA | 15.5 to 26.5 µA |
| tt | 1.89 V | 17.6 µA | 20.3 µA | 22.5 µA | 15.7 to 26.9 µA |
| ss, res and cap high | 1.71 V | 17.0 µA | 19.5 µA | 21.5 µA | 14.0 to 23.0 µA |
| ss, res and cap high | 1.80 V | 17.3 µA | 19.8 µA | 21.8 µA | 14.2 to 23.4 µA |
| ss, res and cap high | 1.89 V | 17.5 µA | 20.0 µA | 22.1 µA | 14.3 to 23.8 µA |
| ff, res and cap low | 1.71 V | 17.5 µA | 20.4 µA | 22.6 µA | 17.8 to 31.2 µA |
| ff, res and cap low | 1.80 V | 17.8 µA | 20.7 µA | 22.9 µA | 18.1 to 32.0 µA |
| ff, res and cap low | 1.89 V | 18.0 µA | 21.0 µA | 23.2 µA | 18.3 to 32.5 µA |

Over the eight crossings and the ends of tt, the current spans 17.0 to 23.2 µA, which is −15% and +16% about 20 µA, inside the ±30% of the plan. The first version spanned 14.0 to 32.5 µA in the same deck. At each process and supply the current still rises by 26 to 29% from −40 to 105 °C, against 64 to 78% before. The oscillator's diode sits at 0.57 to 0.67 V. The generator draws 0.128 to 0.176 mA in these runs, including the seven output currents.

## Drift at the oscillator

`signoff sim signoff/samdip.toml vco --corner tt --at temp=-40,105` (schematic oscillator and bias, extracted divider as the load) at commit 3cc3d40 and at 96e7053 shows what the flatter current does to the oscillator.

| Figure at tt, −40 → 105 °C | First version | n-diffusion R1 |
|---|---|---|
| Oscillator supply current | 3.26 → 5.22 mA | 3.60 → 4.47 mA |
| Band 6 at vctrl 0.5 V | 3.196 → 3.101 GHz (−2.96%) | 3.180 → 3.117 GHz (−1.97%) |
| Band 6 at vctrl 0.85 V | 3.248 → 3.152 GHz (−2.96%) | 3.233 → 3.174 GHz (−1.83%) |
| Band 6 at vctrl 1.2 V | 3.312 → 3.180 GHz (−4.00%) | 3.294 → 3.212 GHz (−2.48%) |
| Kvco of band 6 | 166 → 112 MHz/V | 162 → 135 MHz/V |

## Start-up

From `benches/bias/startup.sh` on the schematic at commit 3cc3d40, seven outputs each into an `nfet_01v8` diode (W/L = 8/1), 100 ns supply ramp, `pd` pulsed high from 4 to 6 µs.

| Corner | Output current | Load node | Supply current | 90% after 0 V start | 90% after pd release | Peak at restart | Output current in pd |
|---|---|---|---|---|---|---|---|
| tt | 20.0 µA | 0.72 V | 0.152 mA | 169 ns | 79 ns | 22.6 µA | 0.2 nA |
| ss_hot | 21.4 µA | 0.71 V | 0.162 mA | 272 ns | 176 ns | 21.4 µA | below 0.5 nA |
| ff_cold | 18.0 µA | 0.72 V | 0.136 mA | 135 ns | 45 ns | 33.1 µA | 1.4 nA |

We also ran it at the eight crossings of process (ss with res and cap high, ff with low), supply (1.71 and 1.89 V) and temperature (−40 and 105 °C), and at tt at −40 and 105 °C, with headers written as `make crossings` writes them (the oscillator bench's header with the crossing's supply and temperature). The core started from 0 V and restarted after `pd` in all 10 cases. With the 100 ns ramp it reached 90% within 135 to 272 ns and restarted within 45 to 176 ns, with a restart peak of at most 1.84 times the final current (33.1 µA at ff, 1.89 V, −40 °C). With the 1 µs ramp the outputs reached 90% at 0.84 to 1.00 µs from the start of the ramp (0.85 to 1.01 µs for the first version in `make crossings`), so they follow the supply. All seven outputs carry the same current in these runs, since no mismatch was simulated.
