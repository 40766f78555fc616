# Skew between up and upb

The pump steers its current with `up`/`upb` and `dn`/`dnb`, so each pair should cross near mid-rail at the same time. `up` is an odd number of inversions from the detector flop and `upb` an even number, so one path needs a non-inverting element. We use an always-on transmission gate on `up` against a single inverter on `upb`.

## Failure

The first sizing gave up to 39 ps between `up` and `upb` at tt, with the falling crossing at 0.56 V. After resizing the gate and the inverter against tt alone, ss_hot still showed 15 ps on the falling edge, with the inverter's pfet 3.3 times its nfet and its trip point high.

## Fix

We swept the NAND pull-down, the inverter and the gate widths over tt, ss_hot, ff_cold and two crossings. A slower NAND pull-down (2 µm) with a 1.2/4 µm inverter and a 1 µm gate gave the smallest worst case, 8.8 ps over the three corners.

We also tried three other structures, each on the same five headers.

- Low-threshold devices in the gate made `up` 25 to 36 ps early and spread the falling edge over 34 ps.
- A `res_high_po` in place of the gate tracks nothing the inverter does, so the skew moved by 27 ps between ss_hot and ff_cold.
- Two inverters on `up` against a slowed one on `upb` left 43 ps at ss_hot.
- Cross-coupled keepers between `up` and `upb` slowed the weaker gate path further and left `up` rising 14 to 44 ps late.

## Result

| Case | complement_skew_ps |
|---|---|
| tt | 7.1 |
| ss_hot | 8.3 |
| ff_cold | 8.8 |
| ss, -40 °C, 1.71 V | 23.6 |
| ff, 105 °C, 1.71 V | 9.0 |

The slow and cold crossing remains at 23.6 ps. There the pfets are weak against the nfets, so `up` rises 20 ps after `upb` falls and falls 15 to 24 ps before `upb` rises. What that costs depends on the pump's switch pair. We left it so and list it, since no structure we tried did better at all five points.
