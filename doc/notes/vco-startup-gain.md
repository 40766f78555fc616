# Start-up loop gain at ss_hot

With an NMOS pair of W = 100 the vco bench at ss_hot (schematic, samdip_bias schematic feeding `ib`) gave a least small-signal loop gain of 2.565, at band 15 and vctrl 0.5 V. That is barely above the 2.5 we require for reliable start-up.

## Cause

At band 15 the whole bank is switched in and the frequency is lowest, so the coil's parallel resistance (about 230 ohm differential at 2.8 GHz) and the switch losses give the tank its largest conductance, about 6.2 mS. The PMOS pair adds little gm (gm/ID near 4.5 at ss_hot for pfet_01v8_lvt at L = 0.35).

## Fix

We widened the NMOS pair to W = 160, which raises its gm at ss_hot from 20.7 to about 25 mS with 20 uA into `ib`. The added capacitance was taken back from the fixed MIM (11.38 um squares in place of 12.12 um).

| Corner | loop_gain, W = 100 | loop_gain, W = 160 |
|---|---|---|
| tt | 2.918 | 3.261 |
| ss_hot | 2.565 | 2.899 |
| ff_cold | 3.221 | 3.546 |

Figures are from the vco bench on the schematic. The wider pair also lowers Vgs, so tail_vds_v at ss_hot rose from 0.258 to 0.292.
