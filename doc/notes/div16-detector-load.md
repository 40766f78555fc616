# Falling edge of fbclk with the detector as its load

## What we saw

The divide-by-16 bench first loaded `fbclk` with a small inverter and 10 fF. With the real next stage, a `samdip_pfd` in tracking and the top's 20 fF of wire, the falling-edge offset at 1.6 GHz became -6.19 ps at tt, -3.61 ps at ss_hot and -11.01 ps at ff_cold (div16 bench, `signoff sim`, schematic). The row allows 15 ps, so ff_cold kept only 4 ps of margin for mismatch and layout.

## Cause

We traced one rising and one falling edge of `out` at ff_cold through the last stage. From the clock edge of the static flop to its output `q`, the rising edge took 132.3 ps and the falling edge 122.7 ps. The slave's inverter (PMOS W = 1 against NMOS W = 0.5) caused 7.5 ps of that. The two output inverters were balanced within 0.1 ps into the detector load. Into the light load they probably rose faster than they fell, which hid the flop's skew.

The phase of the reference does not matter here. With the reference edges moved by 5 ns from lock at tt, the edges of `out` moved by less than 0.01 ps.

## Fix

Both inverters of the static flop now have a PMOS of W = 1.2, the master's so that it stays a copy of the slave's. With W = 1.3 the offsets were 2.66, 7.03 and -2.83 ps, and W = 1.2 centres the three corners best.

| Corner | W = 1 | W = 1.2 |
|---|---|---|
| tt | -6.19 | -0.65 |
| ss_hot | -3.61 | 3.84 |
| ff_cold | -11.01 | -5.15 |

Signed falling-edge offset in ps, div16 bench with the detector load, `signoff sim signoff/samdip.toml div16 --corner C`, schematic. The W = 1 figures were taken from a 50 ns deck and the W = 1.2 figures from the final 45 ns deck.
