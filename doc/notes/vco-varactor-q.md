# Varactor Q in the kit models

The first tank used one wide pfet_01v8 varactor per side (L = 0.5, W = 190, 38 fingers). In an AC run at 3 GHz with the gate at 1.1 V it showed a Q of only 3.2 at vctrl 0.5 V and 10 at 1.2 V, well below the coil's Q of 10 over most of the window.

## Cause

The kit's pfet_01v8 cards use `rbodymod = 1` with fixed body resistors (`rbpb`, `rbpd`, `rbps`, `rbdb`, `rbsb`, 50 ohm each). They do not scale with width. In accumulation the gate charge comes from the n-well through that network, so the Q of one instance falls as 1/W. At L = 0.15 a W = 300 instance read a Q of 13 to 19 where W = 190 read 21 to 30 at the same finger width.

## Fix

- The varactor is drawn as cells of W = 24 (4 fingers), each in its own n-well ring, and the netlist has one instance per cell. Six cells a side replace the single instance.
- One cell reads a Q of 25 at vctrl 0.5 V and 79 at 1.2 V (tt, 3 GHz, gate at 1.1 V), which is closer to what a well-tapped layout gives.
- The band switches follow the same rule, with one instance per unit cell.

Splitting the cross-coupled pairs into five and ten instances moved the frequency by under 0.05% and the swing by under 0.5% (tt, bands 0 and 15), so they stay single instances.
