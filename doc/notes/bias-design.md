# Bias generator

`samdip_bias` is a beta multiplier with a start-up circuit, a power-down input and seven PMOS output mirrors. Each output sources 20 µA into the diode-connected NMOS of its block, which mirrors it locally.

## Design

The core runs 5 µA in each branch. M1 (W/L = 1/4) and M2 (four units of M1) sit in strong inversion with Vov near 0.4 V, and R1 is a `res_high_po` of 0.35 × 35 µm (36 kΩ). In strong inversion the current follows 1/(µ·R²). The NMOS mobility falls with temperature and R1 rises slowly (+514 ppm/K), so the current rises with temperature. At the sign-off corners the resistor corner works against this (high R at ss_hot, low R at ff_cold), which is why the three corners stay close together.

- PMOS units are W/L = 5/1. Each output is four units (nf = 4), so 20 µA nominal.
- We left the outputs uncascoded. The output sits 1.0 to 1.2 V below vdd, close to the Vsg of the diode device, and the output current moves by 0.7% over 0.5 to 0.8 V and 1.4% over 0.4 to 1.0 V at the load (DC sweep at tt).
- Supply sensitivity at tt is about 1.5% per 100 mV (DC sweep 1.6 to 2.0 V).
- The start-up circuit is a weak pull-up (XMS1) on node `su`, a sense device (XMS2) that pulls `su` low once the NMOS gate node rises, and a long kick device (XMS3) that pulls the PMOS gates down while `su` is high. In operation `su` sits near 10 mV and the kick is off.
- `pd` = 1 lifts the PMOS gates to vdd, ties the NMOS gates low and holds `su` low, so every output goes to zero current. `pd` falling restarts the core through the same kick.

## Results

From `benches/bias/startup.sh` on the schematic, seven outputs each into an `nfet_01v8` diode (W/L = 8/1), 100 ns supply ramp, `pd` pulsed high from 4 to 6 µs.

| Corner | Output current | Load node | Supply current | 90% after 0 V start | 90% after pd release | Peak at restart | Output current in pd |
|---|---|---|---|---|---|---|---|
| tt | 20.5 µA | 0.72 V | 0.156 mA | 141 ns | 51 ns | 24.7 µA | 1.2 nA |
| ss_hot | 23.0 µA | 0.72 V | 0.173 mA | 288 ns | 192 ns | 23.0 µA | below 0.2 nA |
| ff_cold | 18.2 µA | 0.73 V | 0.139 mA | 121 ns | 29 ns | 37.7 µA | below 0.1 nA |

The spread over the three corners is 18.2 to 23.0 µA, which is -11% and +12% around the mean. With the 1 µs ramp the outputs reach 90% at 0.93, 1.01 and 0.85 µs from the start of the ramp, so they follow the supply. All seven outputs carry the same current in these runs, since no mismatch was simulated.

## Crossings

We also ran the start-up deck on the corner headers with the temperature and supply changed (each process at -40, 27 and 105 °C and at 1.71 and 1.89 V, with the resistor corner of its sign-off header). The core started from 0 V and restarted after `pd` in all 18 cases, within 290 ns. The current ranged from 14.0 µA (ss, -40 °C) to 32.4 µA (ff, 105 °C). At tt alone it runs from 15.3 µA (-40 °C, 1.71 V) to 26.8 µA (105 °C, 1.89 V).

So the ±30% spread holds at the three sign-off corners but not over every crossing of process and temperature. The blocks fed from this generator must accept 14 to 33 µA. A flatter current would need a resistor with a tempco near +2500 ppm/K, or a CTAT current added to the core, and neither is in the design.
