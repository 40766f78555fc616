# Tail headroom at ss_hot

Our first sizes, a standard-Vt PMOS pair and a narrow low-Vt NMOS pair, took more than the whole 1.71 V supply at ss_hot. From our sweeps at ss_hot, at 2 mA each, a pfet_01v8 pair (L = 0.15, W = 100) needs a Vsg of 0.98 V and an nfet_01v8_lvt pair (L = 0.15, W = 40) a Vgs of 0.84 V. That sums to 1.82 V and leaves nothing for the tail.

## Fix

- Both pairs are low-Vt and wide. The PMOS pair is pfet_01v8_lvt at L = 0.35 and W = 200 (10 uA/um, Vsg about 0.67 V). The NMOS pair is nfet_01v8_lvt at L = 0.15 and W = 160 (12.5 uA/um, Vgs about 0.73 V).
- The tail is nfet_01v8_lvt at L = 0.5 and 4 uA/um, so its Vdsat is about 0.15 V at ss_hot.

The vco bench at ss_hot (schematic) prints tail_vds_v = 0.292 as the least mean tail voltage over the 48 runs, against the 0.2 V we aim for. The balanced operating point at ss_hot has 0.31 V on the tail with 20 uA into `ib`.
