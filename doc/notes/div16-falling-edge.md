# Divide-by-16 and its falling edge

`samdip_div16` divides the 1.6 GHz feedback clock down to the 100 MHz `fbclk` for the detector. It has no reset.

## Why the falling edge matters

In dual mode the falling-edge PFD compares the falling edge of `fbclk` with the falling edge of the reference. A duty error on `fbclk` therefore moves the dual-mode lock point by half of it. An error of 1% of 10 ns is 100 ps, and after the switch to tracking that moves the phase by 50 ps. We therefore hold the falling edge of `out` within 15 ps of the midpoint between its rising edges at every corner, which means the last stage must have matched rise and fall delays.

## Design

- Three TSPC toggle stages form the ripple chain from 1.6 GHz down to 200 MHz. Each stage drives the next through an inverter, since the TSPC output node floats while its clock is low.
- The fourth stage is a static transmission-gate master-slave flip-flop instead of TSPC. In a TSPC toggle the inverting output falls directly from the clock edge but rises only after the internal node has discharged, so one edge passes one more gate than the other. In the static flop each output edge passes one pull-up and one pull-down, and the same holds for the two output inverters. The mismatch then cancels to first order and tracks across corners.
- Both edges of `out` are launched by rising edges of the 200 MHz clock, and those edges are evenly spaced. The delays of the first three stages therefore cancel in the duty.
- The output inverter (P/N = 4/2 µm) drives the detector input (about 5 fF) and 10 fF of wire.
- Every stage divides from any internal state. We started the divider from 24 random sets of node voltages (8 each at tt, ss_hot and ff_cold, 1.6 GHz, CMOS drive through 200 Ω) and from 10 ns on it divided by 16 each time, with the same falling-edge offset as from a clean start.

## Results

From `benches/div16.sh` under `signoff sim`, schematic. At 1.6 GHz the clock comes from `samdip_c2c`, fed with the divq output swing (0.55 V, 500 Ω), with its bias from `samdip_bias`, and the divider supply ramps from 0 V. The 2 GHz check uses a CMOS clock through 200 Ω with 60 ps edges and starts the divider from scrambled internal levels.

| Corner | div_ratio | duty_pct | fall_offset_ps (signed) | toggles_2ghz | current_ma |
|---|---|---|---|---|---|
| tt | 16 | 49.985 | -1.51 | 1 | 0.068 |
| ss_hot | 16 | 49.996 | -0.41 | 1 | 0.067 |
| ff_cold | 16 | 49.948 | -5.17 | 1 | 0.070 |

The divider draws about 0.07 mA against its 0.6 mA budget. In separate runs at ss_hot with the 200 Ω CMOS drive it still divided by 16 at 2.5, 3.0 and 3.5 GHz, with offsets under 2 ps.

The table above was taken with an earlier version of `samdip_c2c`. The clean-clone sign-off run with the final buffer gave fall offsets of 1.92, 1.22 and 5.29 ps at tt, ss_hot and ff_cold.
