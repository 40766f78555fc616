# Supply pushing at the operating band

The `vco` bench now measures the supply pushing where the loop runs: the band that BAND keeps at the mid preset, at that band's 3.2 GHz control voltage, with the oscillator, divider and bias supplies 1% below and above the corner's own. vctrl and vslow are held against ground, as C1, C2 and the slow integrator's 20 pF hold them above the slow path's corner. The figures are from the schematic with the extracted divider, at tt and ss_hot from `make supply-noise` at e107490 and at ff_cold from `signoff sim signoff/samdip.toml vco --corner ff_cold` at d0e8ece, with the same bench.

| Corner | Band | vctrl | Pushing | Tank common mode per volt of supply |
|---|---|---|---|---|
| tt | 6 | 0.695 V | −439.8 MHz/V | 0.952 V/V |
| ss_hot | 6 | 0.657 V | −409.0 MHz/V | 0.894 V/V |
| ff_cold | 6 | 0.749 V | −426.9 MHz/V | 0.973 V/V |

This is about twice the −214 to −224 MHz/V of the design review's runs (DR25), which were made before the slow tuning path was added (530911a).

## Cause

The PMOS cross-coupled pair sets the tank's common mode a Vsg below the supply, so the common mode follows the supply almost one for one. Both varactor groups have their gates on the tank and their wells on a voltage held against ground: the tuning cells on vctrl and the slow cells on vslow. A rise of the supply therefore acts as a fall of both control voltages, and the pushing is close to −(Kvco + Ks) times the common mode's slope. At tt that is −(169 + 276) × 0.95 ≈ −423 MHz/V against the −440 MHz/V measured. The slow group, with 20 cells against the tuning group's 12, gives the larger part.

We checked this with one-off copies of the bench's supply runs at tt, taken from the push deck of 3f195c2 with only the stepped sources changed (band 6, vctrl 0.6945 V, ±1% steps, same windows):

| Stepped | Pushing |
|---|---|
| oscillator, divider and bias together | −439.8 MHz/V |
| oscillator alone | −434.1 MHz/V |
| bias alone | −7.4 MHz/V |
| divider alone | +1.6 MHz/V |
| all three, with vslow moved by the same step | −158.8 MHz/V |
| all three at vctrl 0.85 V | −449.2 MHz/V |
| all three, band 5, vctrl 0.85 V, 1.71 and 1.89 V | −457.2 MHz/V |

The oscillator's own supply gives nearly all of it, the bias little, and the tail current moves by only 1.2% over the 2% step. With vslow following the supply, what is left is the tuning group's share, close to the −158 MHz/V the first loop review found. The pushing is nearly linear over the supply range and changes little with vctrl.

## Consequence

Through the loop's 1 − H, a white supply noise must stay below 3.9 nV/√Hz at tt and 4.2 nV/√Hz at ss_hot to add at most 0.1 ps rms, and a 10 mV tone at 10 MHz gives about 23 ps peak on the clocks (`make supply-noise`, model with the bench's pushing). That is far below a PHY's supply and below a typical LDO's output. The datasheet's supply noise section states these limits and the filtering they need. Nothing in the circuit was changed here.

Ways to lower the pushing, not tried yet:

- Let vslow follow the supply above the slow path's corner, for example with the integrating capacitor returned to the supply. This removes the slow group's share, about 280 of the 440 MHz/V.
- Reference the tuning group's wells to the tank's common mode at high offsets, or move the loop filter's ground to the oscillator's supply, for the remaining 160 MHz/V.
- Give the oscillator, divider and bias a regulated supply of their own. At ss_hot, 0.2 V of dropout leaves them at 1.51 V. The `vco` bench there (`signoff sim signoff/samdip.toml vco --corner ss_hot --at vdd=1.51`, in `make supply-noise`) keeps the operating band's tail at 0.245 V and its swing at 1.14 V, but the least tail voltage over every band and vctrl is 0.198 V, just under the 0.2 V aim, and `band_overlap` falls to 29.7% against its 30%. The operating band moves to band 7 at 0.484 V, and the band tunes at 145 MHz/V below 0.85 V but only 22 MHz/V above it, since the tank's common mode drops to about 0.83 V. A regulator therefore needs less dropout than 0.2 V, or the oscillator more headroom, before it is the answer.
