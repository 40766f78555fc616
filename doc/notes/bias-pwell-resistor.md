# Bias resistor of p-well stalled the start-up deck

## What we saw

Our first flat bias made R1 of `res_generic_nd` (66%) in series with `res_iso_pw` (34%, +3531 ppm/K), which brings R1 near the +2500 ppm/K that the core needs. In `benches/bias/spread.sh` on the tt, ss_hot and ff_cold headers (schematic, a version never committed) the current moved by 5 to 10% from −40 to 105 °C at each process and supply, and spanned 17.0 to 23.1 µA in all. The start-up deck (`benches/bias/startup.sh`, tt) then stopped at 4.02 µs, as `pd` rose, with "Timestep too small ... trouble with node xb.vn". With the two resistors swapped, ngspice ran for 10 minutes on the same deck without finishing, and we stopped it.

## Cause

The kit's `res_iso_pw` is a behavioural resistor whose value holds `max()`, `min()` and its terminal voltages, so its slope jumps where the voltage across it passes zero. In power-down the core carries no current, and that is exactly where R1 sits. The same deck with `res_high_po` in place of the p-well part ran through. The p-well's corner spread (±27%) also moves the share of its tempco with process.

## Fix

R1 is `res_generic_nd` alone. The current now rises by 26 to 29% over temperature at every process, against 5 to 10% with the p-well, but the deck starts and restarts at every corner and crossing. A flatter current needs a CTAT current added to the core, with its own start-up, which is not in the design.
