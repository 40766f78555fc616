# Phase detector

`samdip_pfd` holds a rising-edge and a falling-edge tristate PFD, the OR that combines them into `up`/`upb` and `dn`/`dnb` for the current-steering pump, the two mode flops and the `far` window flag. It is 113 MOSFETs, three `res_xhigh_po` resistors and one MIM capacitor, with no kit standard cell inside.

## Design

- Each detector flop is a dynamic set flop with D tied high. Its arm node charges while the clock is low and out of reset, and the clock rise pulls the active-low output `*_n` down through a two-nfet stack. The reset discharges the arm node, which lifts `*_n` again. A pfet in series with the arm path blocks it while the reset is held, so a held reset draws no current. Six devices a flop.
- The rising-edge detector takes `ref` and `fb` straight from the pins. The falling-edge detector takes them through one inverter each. The mode flops run on a third inverter from `ref`, and `fb` carries a dummy of it, so both pins see the same load.
- `reset_rise` is UP_rise AND DN_rise, held high while `enable_rise` is low. `reset_fall` is (UP_rise OR UP_fall) AND (DN_rise OR DN_fall), held high while `enable_fall` is low. Besides the falling detector's own overlap it contains the cross terms UP_rise.DN_fall and UP_fall.DN_rise, which reset a falling-edge detector that disagrees with the rising one (the 180 degree state of the design review, DR2). Its remaining term UP_rise.DN_rise fires half a cycle away from any falling-edge event in lock, where the falling detector is idle.
- Each reset gate drives the flops through a 5 kOhm `res_xhigh_po`. That RC part of the reset time hardly moves over the corners, and it narrowed the spread of the reset pulse (see the reset note).
- `up` is the NAND of the two active-low UP outputs, passed through an always-on transmission gate, and `upb` is the same node through one inverter. `dn`/`dnb` are built the same way.
- The pump-enable flop is a single-phase flop on the reference falling edge. `enable_rise` is the NOR of its inverted output and of `pump_en` inverted, so it holds the rising detector at once when `pump_en` falls and releases it only after the flop has sampled `pump_en` high. `enable_fall` is gated by `pump_en` the same way. The dual flop is a negative-edge single-phase flop on the same clock, so it samples on the reference rising edge, and it takes `dual AND enable_rise`. The falling-edge detector is therefore released on a rising edge, half a cycle before its first event, both after `pump_en` and after `dual`.
- `far` comes from UP XOR DN, an AOI22 on the four outputs, charging a 12 kOhm, 20 fF RC. A single-phase flop samples that node on the rise of `reset_rise`. That edge comes one gate after the second detector output fires, before the XOR has seen it, so the node holds the whole error interval of the cycle. `far` is buffered by an inverter, so the output is static.

## Timing of the mode inputs

| Input | Takes effect | Note |
|---|---|---|
| `pump_en` rising | rising detector on the next reference falling edge, falling detector on the rising edge after it | the first compared edges are half a cycle away |
| `pump_en` falling | both detectors within 0.6 ns, with no reference edge | a stopped reference cannot leave DN set |
| `dual` | next reference rising edge | no pulse is cut or created in lock |
| `far` | updated 0.2 to 0.3 ns after the second input edge of each rising-edge comparison | frozen while `pump_en` holds the detectors |

In dual mode `far` follows the rising-edge comparison only. The falling-edge interval charges the same node, but it has decayed by the next sample.

## Results

From `benches/pfd_cases.sh` (schematic, sign-off model headers). The held-reference and duty rows come from the pump bench run at tt and ff_cold after the asynchronous hold was added, and the other rows did not change there. The reference and feedback are 100 MHz CMOS square waves through 100 Ohm with 50 ps edges, each output carries 10 fF, and the supply ramps from 0 V in 1 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `reset_ps` (least UP/DN overlap at a 50 ps offset) | 206.2 | 267.1 | 164.4 |
| `far_lock` (50 ps offset, either sign) | 0 | 0 | 0 |
| `far_plus1ns`, `far_minus1ns` | 1, 1 | 1, 1 | 1, 1 |
| `dual_switch_glitch` | 0 | 0 | 0 |
| `pumpen_release_ok` | 1 | 1 | 1 |
| `path_mismatch_ps` (ref less fb, rising edges) | 1.28 | 1.76 | 0.92 |
| `path_mismatch_fall_ps` | -1.56 | -2.77 | -0.83 |
| `complement_skew_ps` (worst up/upb or dn/dnb at mid-rail) | 7.1 | 8.3 | 8.8 |
| `pull_180_sign` | 1 | 1 | 1 |
| `hold_updn_low`, `hold_release_ok` | 1, 1 | not run | 1, 1 |
| `duty44_offset_ps` | -299.0 | not run | -299.3 |
| `far_duty44` | 0 | not run | 0 |
| `pfd_cpu_s` | 166.5 | not run | 170.2 |

- With the edges coincident (lock deck at zero offset, tt, ss_hot, ff_cold) the overlap is 215, 284 and 170 ps, so the pulse stays within 150 to 300 ps at both offsets.
- A scratch sweep of the phase in 50 ps steps put the `far` threshold near 0.43 ns at tt, 0.6 ns at ss_hot and 0.33 ns at ff_cold, the same for both signs.
- The supply current is 62 µA in dual mode and 32 µA in tracking at tt (lock deck, 10 fF loads included), against 0.3 mA in the budget.
- Six mismatch draws at tt (seeds 1 to 6 through the same script) gave `path_mismatch_ps` from -4.1 to +5.2 ps, a sigma of about 3.6 ps. The worst of 20 samples in the static-phase mismatch row should therefore carry about 8 ps from the detector, on top of the pump's share. The reset pulse stayed within 198 to 207 ps.

## Crossings

We ran the same script once on headers with temperature, supply and passives moved off the sign-off corners.

| Case | reset_ps | complement_skew_ps | Other figures |
|---|---|---|---|
| ss, -40 °C, 1.71 V, res/cap high | 251.9 | 23.6 | as at the corners |
| ff, 105 °C, 1.71 V, res/cap low | 198.2 | 9.0 | as at the corners |
| ss, 105 °C, 1.71 V, res/cap low | 258.4 | 8.1 | as at the corners |
| ff, -40 °C, 1.89 V, res/cap high | 172.0 | 8.2 | as at the corners |

The slow and cold case gives 23.6 ps of complement skew, which the skew note explains. Every other figure met its expectation there.

## The 180 degree cases

`pull_180_sign` is the worse of two runs with the feedback 5 ns behind. In the first, both detectors are released in dual mode. In the second, the rising detector is first made to pair each feedback edge with the next reference edge (DN of 5 ns a cycle), and `dual` is then raised. Over the first four cycles after `enable_fall` the net UP minus DN time must have the sign of the rising detector's own net and at least half its size. The second case is the state of DR2. With the cross terms taken out of `reset_fall` (a scratch copy), its net was -0.25 ns against -24.6 ns for the rising detector, so the sign read 0. With them it is -19.2 ns against -20.5 ns.
