# Divider tail headroom at ss_hot

## What we saw

With the first sizes (clock pair nfet_01v8_lvt W = 16, tails nfet_01v8 L = 0.5, W = 115 from a W = 2 diode) the balanced operating point at ss_hot put 0.15 V on each tail against a Vdsat of 0.22 V. The tails carried 0.95 mA instead of 1.15 mA, and the divider drew 2.07 mA in the divq bench at ss_hot (sine drive, schematic).

## Cause

The clock pair sits at vclk, which follows vdd (0.98 V at ss_hot). At 0.58 mA a side a W = 16 low-Vt pair needs about 0.82 V of Vgs with its body effect, so only 0.15 V was left for the tail.

## Fix

- Clock pair W = 24, which brings Vgs down to about 0.79 V at ss_hot.
- Tails at L = 0.35 and half the current density (W = 230 from a W = 4 diode, 5 uA/um), so Vdsat is 0.14 V at ss_hot.
- A wider header on the bias string (W = 4) so vclk loses only a few mV.

The balanced point at ss_hot now has 0.19 V on the tail, and the tail stays in saturation. Over a clock cycle the tail node sits higher, because the common source follows the higher clock gate.
