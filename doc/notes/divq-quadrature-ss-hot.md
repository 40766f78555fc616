# Quadrature mismatch at ss_hot

`quad_spacing` holds the worst of 20 mismatch samples of the divq bench to 5 ps and runs at tt alone, where the worst sample was 3.50 ps in the clean-clone run at fd9651a. `make mismatch-corners` runs the same samples at ss_hot and ff_cold (see the mismatch runs at every corner).

## Failure

At 94843a1 (divq bench, extracted divider, the other blocks as schematics) the 20 samples at ss_hot gave 0.60 to 5.89 ps, worst in sample 14, and samples 14 and 19 (5.55 ps) were over 5 ps. At ff_cold the worst was 3.02 ps. The pump change of that commit does not reach this bench, so the run stands for 96e7053 as well. Rerun at dfa43b1, with the n-diffusion bias and the slow path, ff_cold gave 3.90 ps (sample 20, 4 of 8 cores), inside the aim but with less room.

## Cause

The worst samples err on the falling edges: sample 14 by 5.66 ps falling against 0.42 ps rising, sample 19 by 5.43 against −2.23 ps, and sample 18 by −4.58 against −0.68 ps. At the divider outputs these three samples stay within 0.65 ps. Over the 20 samples the falling-edge error follows the difference between the Q and I duty by 4.7 ps a percent at ss_hot, near the 6.5 ps a percent that a pure duty error would give at 1.53 GHz, and its rms is 2.57 ps against 1.77 ps for the rising edges and 1.39 ps at the divider. At ff_cold the same rms values are 1.61, 1.27 and 0.88 ps.

So the buffers' duty mismatch sets the ss_hot worst. The first inverter of each buffer sits on the trip point of its replica, and a trip mismatch moves the crossing by that mismatch over the slope of the inverter's input. The buffers' gain at the clock falls from 5.9 at tt to 3.5 at ss_hot (the design review, DR19), so the slope falls and the same trip mismatch costs more duty (see the notes on buffer duty cycle and buffer matching).

## Fix

Not made yet. Two ways were open, each to be checked with the 20-sample runs at all three corners:

- more gain ahead of the first inverter at ss_hot, from a preamplifier tail that does not fall at ss_hot or larger loads, so the slope at the trip point holds;
- a smaller trip mismatch between each first inverter and its replica (larger devices in both, at the cost of load on the preamplifier).

## Attempt 2

### Rerun on the present design

`make mismatch-corners MISMATCH_BENCHES=divq MISMATCH_CORNERS=ss_hot MISMATCH_CORES=2` at 2d7f3dc (schematic buffers, extracted divider, recorded in cd55393) gave 0.66 to 5.35 ps, worst in sample 7 (5.23 ps falling, −2.03 ps rising), mean 2.80 ps and spread 1.13 ps. Samples 4 (4.12 ps) and 20 (4.45 ps) were also over the aim. The run took 1143 s of bench CPU and 9 min 56 s on two cores. Over the 20 samples (their `quad.txt` and `quad_divq.txt`) the rms error was 2.15 ps on rising and 2.35 ps on falling edges at the buffer outputs, against 1.27 and 1.36 ps at the divider outputs. In sample 7 the divider erred by only 0.63 ps on the falling edge, so the buffers set the worst samples.

### Which devices matter

We ran the bench's quadrature deck by hand at ss_hot (2d7f3dc, extracted divider, schematic buffers, nominal devices) and raised one gate of the I buffer by 10 mV at a time, through a source in series with the gate in an uncommitted copy of the buffer. The figures come from `samdip-measure quad` on each run. The change of the Q-after-I error times the device's threshold sigma gives its share. The sigma is the kit's Pelgrom term (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, over the square root of W L). The note on buffer matching measured more than this for narrow devices, so the shares are a floor.

| Device | W / L (um) | Sigma (mV) | Rise (ps per 10 mV) | Fall (ps per 10 mV) | Rise share (ps) | Fall share (ps) |
|---|---|---|---|---|---|---|
| XMap, first inverter | 12 / 0.15 | 4.36 | +0.28 | −1.45 | 0.12 | 0.63 |
| XMan, first inverter | 8 / 0.3 | 2.17 | +1.78 | −0.26 | 0.38 | 0.06 |
| XMrp, replica | 12 / 0.15 | 4.36 | −0.73 | +0.58 | 0.32 | 0.26 |
| XMrn, replica | 8 / 0.3 | 2.17 | −1.25 | +1.00 | 0.27 | 0.22 |
| XMyap, second inverter | 9 / 0.15 | 5.04 | −0.65 | +0.08 | 0.33 | 0.04 |
| XMyan, second inverter | 3 / 0.15 | 5.00 | −0.02 | +0.69 | 0.01 | 0.34 |
| XMinn, preamplifier | 8 / 0.15 | 3.06 | −0.02 | +0.98 | 0.01 | 0.30 |
| XMref, mirror | 4 / 2 | 1.19 | −0.31 | −1.86 | 0.04 | 0.22 |
| XMzan, third inverter | 5 / 0.15 | 3.88 | +0.55 | −0.02 | 0.21 | 0.01 |
| XMzap, third inverter | 15 / 0.15 | 3.90 | +0.09 | −0.50 | 0.03 | 0.20 |
| XMon, output | 5 / 0.15 | 3.88 | +0.00 | +0.43 | 0.00 | 0.17 |
| XMinp, preamplifier | 8 / 0.15 | 3.06 | −0.08 | −0.42 | 0.03 | 0.13 |
| XMop, output | 18 / 0.15 | 3.56 | −0.35 | +0.07 | 0.12 | 0.02 |
| XMt, tail | 160 / 2 | 0.19 | +0.20 | +1.67 | 0.00 | 0.03 |

Summed in quadrature this is 0.71 ps rising and 0.93 ps falling for one buffer, or 1.01 and 1.31 ps between the I and Q buffers. The first inverter and its replica make up two thirds of it. The rest of the measured spread (about 1.7 and 1.9 ps once the divider's share is taken out in quadrature) comes from sources the table leaves out: the narrow-device excess, the `ib` outputs of `samdip_bias`, the load resistors and the B side.

### Change tried

The first inverters, their replica and its header, and the second inverters went to twice the width on both sides (XMan W = 16, XMap W = 24, XMyan W = 6, XMyap W = 18). To keep the slope at `sa` with twice the gate load, the coupling capacitors went to 0.4 pF and the preamplifier to 1.2 mA on 0.9 kOhm loads (XMt W = 240, 60 times `ib`). In the same sensitivity deck the slope still fell: `sa` swung 0.92 V peak to peak at ss_hot against 0.98 V, and the sensitivities rose by 20 to 25% (XMan 2.15 ps per 10 mV on the rising edge, XMap 1.80 on the falling edge). So the shares of the first inverters and the replica fell by only 3 to 15%, and those of the second inverters by about 40%.

The 20-sample run at 8a72de7 gave 0.56 to 4.53 ps, worst in sample 4 (−4.48 ps rising), mean 2.44 ps and spread 1.17 ps (1247 s of bench CPU, 10 min 45 s on two cores). The falling-edge rms fell from 2.35 to 1.87 ps, but the rising-edge rms stayed at 2.12 ps, and the rising edges now set the worst. It is within the 5 ps limit but misses the 4 ps aim.

Nominal runs, `signoff sim signoff/samdip.toml divq --corner C --samples 0 -j 1` (extracted divider, schematic buffers), at the trial (8a72de7) and after it was taken back (9fbe25f, the same circuit as 2d7f3dc). The nominal ss_hot run at 9fbe25f gave the same quad_error_ps as the sensitivity deck's nominal run, 0.42 ps.

| Figure | tt, 9fbe25f | tt, 8a72de7 | ss_hot, 9fbe25f | ss_hot, 8a72de7 | ff_cold, 9fbe25f | ff_cold, 8a72de7 |
|---|---|---|---|---|---|---|
| quad_error_ps | 0.33676 | 0.38746 | 0.42072 | 0.50033 | 0.27604 | 0.35571 |
| quad_divq_ps | 0.25891 | 0.25749 | 0.22645 | 0.23046 | 0.2753 | 0.27348 |
| duty_i_pct / duty_q_pct | 50.527 / 50.524 | 49.804 / 49.798 | 50.517 / 50.493 | 49.426 / 49.392 | 49.91 / 49.906 | 49.625 / 49.608 |
| swing_i_mv | 615.1 | 612 | 698.9 | 695.8 | 515 | 512.8 |
| divq_ma | 2.291 | 2.29 | 2.346 | 2.346 | 2.1 | 2.1 |
| c2c_ma | 1.496 | 2.224 | 1.457 | 2.067 | 1.525 | 2.326 |
| c2c_delay_rise_ps / fall | 179.86 / 183.1 | 184.89 / 183.6 | 215.68 / 218.9 | 223.25 / 219.59 | 147.11 / 146.42 | 148.75 / 146.28 |
| clk_rise_ps / clk_fall_ps | 19.93 / 22.13 | 19.68 / 21.99 | 24.29 / 28.62 | 24.16 / 28.38 | 16.1 / 16.82 | 15.89 / 16.71 |
| divq_delay_ps | 225.37 | 230.45 | 270.76 | 278.15 | 183.99 | 185.68 |
| divides_2p8, divides_3p6 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| cpu_s | 85.4 | 96.7 | 79.1 | 87.4 | 94 | 95.2 |

The buffer drew 0.6 to 0.8 mA more at every corner. The four buffers would add about 2.9 mA at tt, some 5 mW on the 23.2 mW of the loop bench's last power figure (the README's table). The loop bench was not run, so the power row was not rechecked, though 28 mW would be within its 36 mW. The feedback path grew by 1.7 to 7.4 ps (`divq_delay_ps`), which the loop model's parameters would have to follow, and the nominal duty fell by 0.3 to 1.1%. The divider's own figures did not move. We took the change back (9fbe25f), because it misses the aim and costs power.

### What a change needs

To bring the worst sample from 5.35 to 4 ps, the per-edge rms must fall by a quarter. The divider's own share (1.27 and 1.36 ps rms) is set by the drawn block, so the buffers' share must fall from about 1.7 and 1.9 ps to about 1.0 and 1.1 ps, which leaves a third of its variance. Widening the first stages gives little of that, because the slope at `sa` falls with the preamplifier's load, and the rising edges did not move. The candidates are:

- a single replica shared by the I and Q buffers, so its mismatch moves both duties alike, which would take out up to 0.42 ps rising and 0.34 ps falling a buffer (a new port on `samdip_c2c` and a change in `samdip_top`);
- finding the rising-edge sources outside the table (in the samples of 8a72de7 the rising error follows the I to Q swing difference by −0.73 ps a percent, r = −0.39, with a spread of 1.11% in that difference);
- a preamplifier with more bandwidth at ss_hot, since every share above scales with the slope at `sa`.
