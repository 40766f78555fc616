# Quadrature divider and clock buffers

## Divider

`samdip_divq` is a CML master-slave divide-by-two. The master latch tracks while ckp is high and drives I (ip, in). The slave tracks while ckn is high and drives Q (qp, qn), a quarter of the output period later. Each latch has a low-Vt clock pair on its own tail, a data pair, a cross-coupled hold pair and res_high_po loads. The master takes the slave's output inverted, which closes the divide-by-two.

The clock pair is AC-coupled to the tank through 0.4 pF MIM capacitors, and its gates sit at vclk through 59 kOhm. Twelve equal res_xhigh_po units from vdd set vclk at 7/12 of vdd (1.04 V at tt, 0.99 V at ss_hot), so the tank's common mode (0.98 to 1.24 V over the corners) no longer decides the tail headroom. The tails mirror the 20 uA sourced into `ib` by 57.5 each, about 1.1 mA a latch. Setting `pd` opens the header of the bias string and pulls the mirror gate to vss. With `pd` set and `ib` off, the divider and one buffer draw 6 nA together at tt.

| Port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `ckp`, `ckn` | in | tank nodes, AC-coupled inside |
| `ib` | in | 20 uA sourced by `samdip_bias` |
| `pd` | in | 1 turns the tails and the clock bias off |
| `ip`, `in` | out | I, CML, about 0.65 V single-ended swing at tt |
| `qp`, `qn` | out | Q, lags I by 90 degrees |

| Device | Size | Reason |
|---|---|---|
| Coupling capacitors | MIM 14 x 14 um | 0.87 of the tank swing reaches the gates |
| Clock pairs | nfet_01v8_lvt, L = 0.15, W = 24 | Vgs near 0.79 V at ss_hot, tail in saturation |
| Data and hold pairs | nfet_01v8, L = 0.15, W = 8 | full steering at 0.25 V, hold loop gain near 2.5 |
| Tails | nfet_01v8, L = 0.35, W = 230 from a W = 4 diode | 5 uA/um, Vdsat 0.14 V at ss_hot |
| Loads | res_high_po, w = 2, l = 2.2 | 560 ohm, at least 0.4 V differential peak at every corner |

The small-signal input capacitance of each clock input is 53 fF at tt (58 fF at ss_hot). The oscillator bench now loads each tank node with 55 fF to match.

## Buffer

`samdip_c2c` turns the CML phase into a CMOS clock. Its input is AC-coupled into an NMOS pair biased near 1.3 V, so the preamplifier's 1.35 kOhm loads can swing 1.1 V on a 0.8 mA tail mirrored from `ib`. Each preamplifier output is AC-coupled into an inverter whose input sits on the trip point of a shorted replica. The A side drives three more inverters to `out`. The B side carries the same first two inverters as a load, so both preamplifier outputs see the same capacitance. Setting `pd` turns off the mirror, the input bias and the replica, and parks `out` low. The cell draws 1.5 mA at tt with its load.

| Port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `inp`, `inn` | in | CML phase from the divider |
| `ib` | in | 20 uA sourced by `samdip_bias` |
| `pd` | in | 1 powers the buffer down, `out` low |
| `out` | out | CMOS clock in phase with `inp` |

The reasons for each size are beside the devices. The notes on buffer duty and buffer matching tell how the buffer came to this form.

## Testbench

`benches/divq.sh` runs two decks and measures their waveforms with `samdip-measure`.

- The quadrature deck drives the divider from `samdip_vco` at band 8, with vctrl held at 0.85 V through 10 kOhm. `samdip_bias` feeds the oscillator, the divider and the four buffers. Four buffers load the divider: I to `clk_i`, Q to `clk_q`, I to the feedback clock and Q to its dummy. `clk_i` and `clk_q` each drive a sky130_fd_sc_hd__clkinv_4 and 20 fF. As in `samdip_top`, the feedback clock drives the clock input of a `samdip_div16` and 15 fF of wire, and the dummy drives a copy of that input's gates and 15 fF. Each divider output carries 20 fF of wire. The run lasts 28 ns, and figures come from 16 to 28 ns.
- The range deck drives the divider with a sine at 2.8 GHz and then 3.6 GHz, 0.8 V differential peak at a 0.9 V common mode, through 150 ohm a side. This is weaker than the tank. The buffers carry the same loads as in the quadrature deck, and the step is 50 points a cycle of the input.

A mismatch sample runs the quadrature deck alone. The bench reads `MC_MM_SWITCH` from the simulation header, stops with an error if it is neither 0 nor 1, and prints it as `mismatch_sample`. The sample row judges `quad_error_ps` and nothing else, and the drawn divider's own configuration judges the same figure with nominal devices, so no row needs `divides_2p8` or `divides_3p6` from a sample.

| Figure | Meaning |
|---|---|
| quad_error_ps | worst of rising and falling Q-after-I spacing error at `clk_i`, `clk_q` against a quarter period |
| quad_divq_ps | the same at the divider outputs |
| duty_i_pct, duty_q_pct | duty at `clk_i`, `clk_q` |
| swing_i_mv, swing_q_mv | differential peak at the divider outputs |
| f_clock_ghz, clock_swing_mv, clock_cm_v | oscillator frequency, differential peak and common mode |
| divq_ma, c2c_ma | divider current and the mean buffer current |
| c2c_delay_rise_ps, c2c_delay_fall_ps | from the I crossing to `clk_i` at half swing |
| clk_rise_ps, clk_fall_ps | 20 to 80% edges at `clk_i` |
| divq_delay_ps | from the rising zero crossing of the tank to the rising edge of the feedback clock at half the supply |
| divides_2p8, divides_3p6 | 1 when the output runs at half the input frequency with at least 0.2 V differential peak |

## Results

Schematic, divq bench, `signoff sim signoff/samdip.toml divq --corner C --samples 0 -j 1`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| quad_error_ps | 0.22 | 0.16 | 0.21 |
| quad_divq_ps | 0.10 | 0.07 | 0.17 |
| duty_i_pct / duty_q_pct | 50.25 / 50.23 | 49.82 / 49.80 | 49.67 / 49.67 |
| swing_i_mv | 646 | 765 | 523 |
| f_clock_ghz | 3.132 | 3.043 | 3.221 |
| clock_swing_mv, clock_cm_v | 1297, 1.11 | 1297, 0.98 | 1260, 1.24 |
| divq_ma | 2.34 | 2.52 | 2.09 |
| c2c_ma | 1.51 | 1.47 | 1.55 |
| c2c_delay_rise_ps / fall | 178 / 179 | 211 / 210 | 147 / 145 |
| clk_rise_ps / clk_fall_ps | 19.9 / 22.1 | 24.3 / 28.6 | 16.1 / 16.8 |
| divq_delay_ps | 213.5 | 253.9 | 176.0 |
| divides_2p8, divides_3p6 | 1, 1 | 1, 1 | 1, 1 |
| bench CPU time (s) | 61.4 | 60.0 | 58.6 |

The CPU times are user seconds of both decks on an 8-core AMD EPYC host shared with other runs. Run back to back at tt, the decks took 54.8 s against 56.7 s for the earlier bench with its light feedback and dummy loads, which ran the quadrature deck to 30 ns and the range deck at a 4 and 3 ps step.

The mismatch run at tt (`signoff sim signoff/samdip.toml divq --corner tt --samples 20 -j 1`) gave quad_error_ps from 0.43 to 3.63, worst at sample 18, against the row's 5 ps. The mean rising-edge error of a sample has a sigma of 1.29 ps and the falling-edge error 1.57 ps. At the divider outputs the worst was 1.85 ps. Duty stayed within 49.5 to 51.2%, the divider swing was at least 482 mV, and divq_delay_ps ran from 208 to 231. Each sample took 49 to 67 s of CPU. With the light feedback and dummy loads the worst had been 3.98 ps. The feedback divider's devices take mismatch draws of their own, so the samples are not the same draws as before, and the two worsts are not a like-for-like comparison.

Without the range deck a sample costs about a third fewer time points. We ran samples 1 and 2 at tt with the extracted divider, before (a1f1906) and after (8bd20cc) the change, as `taskset -c 7 signoff sim signoff/samdip.toml divq --corner tt --samples 2 -j 1`. Each sample gave the same quadrature record and the same figures before and after.

| Sample at tt | 1, before | 1, after | 2, before | 2, after |
|---|---|---|---|---|
| quad_error_ps | 1.0405 | 1.0405 | 0.9899 | 0.9899 |
| quadrature deck, CPU s | 72.3 | 52.0 | 53.9 | 57.6 |
| range deck, CPU s | 30.4 | not run | 26.6 | not run |
| cpu_s | 102.8 | 52.0 | 80.6 | 57.6 |

The quadrature deck has 9351 time points and the range deck 2303 + 2927, so a sample drops from 14,581 to 9351 (counted with `rusage tranpoints` in a rerun of sample 1's decks). The same deck took 52 to 108 s of CPU in these runs, on the 8-core host at a load average of 9 to 16, so the time points are the firmer measure. The nominal run of the drawn divider's own configuration at tt (`taskset -c 7 signoff sim signoff/samdip_divq.toml divq --corner tt -j 1`) printed the same figures and records before and after, `quad_error_ps` 0.3045 and `divides_2p8`, `divides_3p6` both 1.

With the sine drive at ss_hot the divider also divided at 1.0, 4.2, 4.8 and 5.4 GHz (one run each, outside the bench).

## Crossings

We ran the bench once outside sign-off at four crossings, with the same bias schematic and the earlier, lighter feedback and dummy loads.

| Crossing | quad_error_ps | duty_i_pct | swing_i_mv | divq_ma | divides 2.8 / 3.6 |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap high | 0.99 | 51.29 | 517 | 1.63 | 1 / 1 |
| ff, 1.71 V, 105 C, res and cap low | 0.08 | 48.71 | 751 | 3.26 | 1 / 1 |
| ss, 1.71 V, 105 C, res and cap low | 0.10 | 50.37 | 748 | 3.37 | 1 / 1 |
| ff, 1.89 V, -40 C, res and cap high | 0.62 | 48.76 | 422 | 1.21 | 1 / 1 |

The bias current falls to about half at ff, -40 C with high resistors, which brings the divider swing close to its 0.4 V floor.

## Open points

- The buffer draws 1.5 mA, not the 1.1 mA of the plan, and the four of them 6 mA in all.
- The quadrature margin depends on the match between the `ib` outputs of `samdip_bias` (2.1% rms between two outputs today). The buffer delay moves by 0.33 ps for each percent of `ib`.
