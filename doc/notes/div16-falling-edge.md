# Divide-by-16 and its falling edge

`samdip_div16` divides the 1.6 GHz feedback clock down to the 100 MHz `fbclk` for the detector. It has no reset.

## Why the falling edge matters

In dual mode the falling-edge PFD compares the falling edge of `fbclk` with the falling edge of the reference. A duty error on `fbclk` therefore moves the dual-mode lock point by half of it. An error of 1% of 10 ns is 100 ps, and after the switch to tracking that moves the phase by 50 ps. We therefore hold the falling edge of `out` within 15 ps of the midpoint between its rising edges at every corner, which means the last stage must have matched rise and fall delays.

## Design

- Three TSPC toggle stages form the ripple chain from 1.6 GHz down to 200 MHz. Each stage drives the next through an inverter, since the TSPC output node floats while its clock is low.
- The fourth stage is a static transmission-gate master-slave flip-flop instead of TSPC. In a TSPC toggle the inverting output falls directly from the clock edge but rises only after the internal node has discharged, so one edge passes one more gate than the other. In the static flop each output edge passes one pull-up and one pull-down, and the same holds for the two output inverters. The mismatch then cancels to first order and tracks across corners.
- The inverters of the static flop have a PMOS of W = 1.2 against an NMOS of W = 0.5. With W = 1 the flop's output rose about 10 ps later than it fell at ff_cold (see the note on the detector load).
- Both edges of `out` are launched by rising edges of the 200 MHz clock, and those edges are evenly spaced. The delays of the first three stages therefore cancel in the duty.
- The output inverter (P/N = 4/2 µm) drives the `fb` pin of `samdip_pfd` and the top's 20 fF of wire.
- Every stage divides from any internal state. We started the divider from 24 random sets of node voltages (8 each at tt, ss_hot and ff_cold, 1.6 GHz, CMOS drive through 200 Ω) and from 10 ns on it divided by 16 each time, with the same falling-edge offset as from a clean start. This was run with the first flop sizes and the light bench load.

## Results

From `benches/div16.sh` under `signoff sim signoff/samdip.toml div16 --corner C`, schematic. At 1.6 GHz the clock comes from `samdip_c2c`, fed with the divq output swing (0.55 V, 500 Ω), with its bias from `samdip_bias`, and the divider supply ramps from 0 V. `fbclk` drives a `samdip_pfd` in tracking (`dual` low, `pump_en` high) and 20 fF. The reference reaches the detector from a 50 ps edge through 100 Ω and 10 fF, and at 15 ns the deck moves its edges onto the rising edges of `fbclk`, as in lock. Each detector output carries the top's 5 fF and a copy of the pump's switch driver with 20 fF of switch gates. The figures come from 20 to 45 ns. The 2 GHz check uses a CMOS clock through 200 Ω with 60 ps edges, starts the divider from scrambled internal levels and counts from 12 to 32 ns.

| Corner | div_ratio | duty_pct | fall_offset_signed_ps | delay_ps | toggles_2ghz | current_ma | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 49.996 | -0.65 | 516.0 | 1 | 0.072 | 24.0 |
| ss_hot | 16 | 50.032 | 3.84 | 682.0 | 1 | 0.071 | 21.6 |
| ff_cold | 16 | 49.949 | -5.15 | 410.4 | 1 | 0.074 | 26.8 |

`fall_offset_ps` is the magnitude of the signed figure, which is the worse of the widest high pulse and the widest low pulse against half the period. A negative figure means the falling edge comes early. `delay_ps` runs from the rising edge of `clk` that causes a rising edge of `fbclk` to that edge, both at half the supply. The deck finds that clock edge by tracing back through the rising edges of each stage, since at ss_hot the delay is longer than a clock period.

The divider draws about 0.07 mA against its 0.6 mA budget. In separate runs at ss_hot with the 200 Ω CMOS drive, the first version still divided by 16 at 2.5, 3.0 and 3.5 GHz, with offsets under 2 ps.

The CPU times are user seconds of both decks on an 8-core AMD EPYC host shared with other runs. Run back to back at tt, the decks took 19.6 s against 20.8 s for the earlier bench with its light load, 60 and 52 ns long at a 4 ps step. The new decks are shorter (45 and 32 ns) and take an 8 ps step at 1.6 GHz and 10 ps at 2 GHz, which moved the falling-edge offset by 0.13 ps at tt.
