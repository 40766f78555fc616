# Samdip datasheet

Samdip is a 3.2 GHz LC clock synthesizer IP for the PHY of a DRAM interface, on SKY130 at 1.8 V. From a 100 MHz reference it makes the 1.6 GHz memory clock `clk_i` and its quadrature phase `clk_q`, which centres the write strobe. The loop is a charge-pump PLL with a feedback ratio of 32 and a dual phase-frequency detector. During the pull-in one tristate PFD compares rising edges and a second compares falling edges, so the pump fires twice a reference cycle. The loop then settles and tracks on rising edges alone, so a reference duty error moves neither the lock point nor the spur. A slow integrator moves a second varactor group over milliseconds and keeps vctrl near the middle of its window while the die drifts after calibration.

```
 ref ──►┌────────────┐ up ┌──────────┐     ┌─────────┐ vctrl ┌──────────┐ 3.2 GHz ┌─────────┐ I ─┬─► samdip_c2c ─► clk_i
        │ samdip_pfd │───►│samdip_cp │────►│samdip_lf│──────►│samdip_vco│────────►│samdip_  │    └─► samdip_c2c ─┐
  ┌────►│ rise + fall│ dn │ cascoded │     │ R1 C1 C2│       │ LC, 4-bit│  diff   │  divq   │ Q ─┬─► samdip_c2c ─► clk_q
  │     │ OR, retime │───►│ steering │     │ preset  │       │ band,var │         │ CML ÷2  │    └─► samdip_c2c ─► dummy
  │     └─────┬──────┘    └──────────┘     └─────────┘       └──────────┘         └─────────┘                    │
  │           └─► far                    samdip_bias: beta multiplier, one reference current per block          │
  │  fbclk 100 MHz                                                                                               │
  └──────────────────────────────── samdip_div16 (÷16, 50% duty) ◄─────────────────────────────────────────────┘
```

The IP ships as three parts:

- the circuit, `samdip_top` and its nine blocks in hand-written SPICE, with the quadrature divider drawn and extracted;
- the control logic `samdip_ctrl` in SystemVerilog, which runs the start-up sequence, the band and gain calibration, the detector mode and the lock watch, with its register block;
- the loop model, a C++17 library around the Verilated logic, which `make install` installs as one archive with its headers and a pkg-config file, so a chip team can link it into its own testbench (the loop model document, Linking the model).

Every figure below names the run that made it and says whether it comes from the loop model, from transistors on the schematic or from an extracted layout. Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

## Pins

### samdip_top

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5% |
| `ref` | in | 100 MHz reference, CMOS, duty 40 to 60% |
| `clk_i`, `clk_q` | out | 1.6 GHz CMOS clocks, `clk_q` 90° behind `clk_i`, each sized for one PHY clock buffer |
| `fbclk` | out | 100 MHz feedback clock, the detector's own, for the logic's counters |
| `far` | out | high when the last phase error (UP XOR DN) exceeded its window, about 0.5 ns (0.3 to 0.6 ns over the corners), of either sign |
| `band[3:0]` | in | oscillator band, 0 the highest frequency |
| `trim[3:0]` | in | pump current trim, geometric, about 6.5% a step |
| `dual` | in | 1 for both detectors, taken at the next reference rising edge |
| `pump_en` | in | 0 holds both PFDs in reset at once, and the release is retimed to a reference falling edge |
| `preset`, `plev[1:0]` | in | ties vctrl to the ladder: `plev` 0 mid (0.47 VDD), 1 low (0.39 VDD), 2 high (0.56 VDD) |
| `pd` | in | power-down of every block |
| `fast` | in | shorts the oscillator tail's gate filter, so the tail settles within BIAS |
| `vctrl_low`, `vctrl_high` | out | window comparators on vctrl, `vctrl_low` high below 0.333 VDD and `vctrl_high` high above 0.611 VDD |

### samdip_ctrl

The logic runs on the reference (`clk`). Every output is a flop except `locked` and `pump_en`, which the reference watchdog clears without a clock edge.

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | the reference |
| `rst_n` | in | asynchronous reset, released on the second `clk` rising edge |
| `fbclk`, `far`, `vctrl_low`, `vctrl_high` | in | from `samdip_top`, each through a synchroniser |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | in | register write, taken on the `clk` rising edge |
| `reg_rdata[7:0]` | out | register read, combinational from `reg_addr` |
| `pd`, `fast`, `band[3:0]`, `trim[3:0]`, `dual`, `pump_en`, `preset`, `plev[1:0]` | out | to `samdip_top` |
| `locked` | out | 1 in TRACK |
| `lol` | out | sticky loss of lock, STATUS.lol |
| `cal_fail` | out | 1 in FAIL |
| `window` | out | sticky WINDOW.edge, set when the slow tuning path has run out of range, which the logic takes from vctrl staying near an end of its window in TRACK once the slow path has settled |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V (1.8 V ±5%) |
| Temperature | −40 to 105 °C |
| Reference | 100 MHz, CMOS |
| Reference duty | 40 to 60% |
| Output loads | one `sky130_fd_sc_hd__clkinv_4` and 20 fF of wire on each of `clk_i` and `clk_q` |

The sign-off corners are tt (1.80 V, 27 °C), ss_hot (ss, 1.71 V, 105 °C, resistors and capacitors high) and ff_cold (ff, 1.89 V, −40 °C, resistors and capacitors low).

The `lock_time` and `lock_time_duty` cases run on the band that BAND keeps, with the trim that KCAL picks, both written through the overrides. Each case starts from the control voltage at which the oscillator runs 1% fast or 1% slow on that band's own curve, so the loop locks at the band's 3.2 GHz point, between the low and the mid preset. The limit holds for that start. A band written through the override whose frequency at the mid preset lies 1% below 3.2 GHz puts the lock point near the top of its tuning, where Kvco is a small part of its value at the calibrated lock point, and such a start fails the `lock_time` row at ss_hot. Lock time holds its 5 µs limit at any reference duty from 40 to 60%. The table gives the worst of the lock-time cases (eight start phases at +1% and −1% frequency error) over that range in 0.5% steps. These are model figures through the Verilated logic, from the model bench's own sweeps in the clean-clone run of `.ci/run` at c2d9640 (the "Lock time over reference duty" document, made by `make duty-table`, which gives every duty).

| Corner | Worst lock (µs) | At duty (%) | Worst lock in single-only mode (µs) |
|---|---|---|---|
| tt | 3.58 | 40 | 3.55 |
| ss_hot | 4.73 | 60 | 4.70 |
| ff_cold | 2.77 | 40 | 2.57 |

### Supply noise

The oscillator, divider and bias run from the IP's one supply, and the oscillator moves by −440, −409 and −427 MHz/V of it at the operating band at tt, ss_hot and ff_cold (`supply_pushing_mhz_per_v`, `vco` bench, schematic with the extracted divider). The tank's common mode follows the supply while both varactor groups have their wells on voltages held against ground, so a supply step acts as a step of both control voltages. The loop removes what lies inside its tracking bandwidth and passes the rest.

The jitter rows therefore hold for a quiet supply only. The table gives the supply noise density that, lying in one offset band alone, adds 0.1 ps rms to the jitter (the supply's own share, integrated from 10 kHz to 50 MHz through the pushing and the loop's 1 − H). These are model estimates on each corner's parameter file with the bench's pushing, from `make supply-noise` at e107490 (the supply noise document gives the whole table and the filtering it asks for).

| Supply noise (nV/√Hz) | tt | ss_hot |
|---|---|---|
| 10 to 100 kHz | 84.0 | 76.2 |
| 100 kHz to 1 MHz | 7.6 | 8.4 |
| 1 to 10 MHz | 4.7 | 5.0 |
| 10 to 50 MHz | 15.7 | 16.9 |
| white, 10 kHz to 50 MHz | 3.9 | 4.2 |

A 10 mV tone at 10 MHz gives 23 ps peak on both clocks at tt. These densities lie far below what a DRAM PHY's supply carries and below a typical LDO's output noise. The IP must not share the PHY's supply unfiltered: its oscillator, divider and bias need a low-noise supply of their own, or a filter of 25 to 50 dB over the offsets above (a single RC pole at or below 0.54 kHz against 10 mV rms of switching noise). A regulated oscillator supply is not part of this release, and a regulator with 0.2 V of dropout does not yet leave the oscillator its full range at ss_hot (`supply_regulation` on the pending list).

## Electrical characteristics

The table holds every row of the two sign-off configurations, the loop (`signoff/samdip.toml`) and the drawn divider alone (`signoff/samdip_divq.toml`). Its first line names the runs it was made from. This first version comes from single benches at tt, run with `signoff sim` one at a time, so the ss_hot and ff_cold figures and the two 20-sample mismatch rows (`static_phase_mismatch`, `quad_spacing`) are printed as missing, as are the three rows of the logic's OpenROAD flow, which are pending. The whole table comes from a clean-clone run of `.ci/run` through `make datasheet`, which reads both configurations' `spec/values.csv` under `build/signoff/`. The jitter rows are estimates, as the phase noise is.

<!-- electrical table: generated by make datasheet (tools/datasheet.py), edit nothing up to its end marker -->
Generated by tools/datasheet.py (make datasheet) from signoff sim signoff/samdip.toml vco --corner tt (build/runs/vco_tt/spec/values.csv); signoff sim signoff/samdip.toml pump --corner tt --samples 0 (build/runs/pump_tt/spec/values.csv); signoff sim signoff/samdip.toml div16 --corner tt (build/runs/div16_tt/spec/values.csv); signoff sim signoff/samdip.toml loop --corner tt (build/runs/loop_tt/spec/values.csv); signoff sim signoff/samdip.toml model --corner tt (build/runs/model_tt/spec/values.csv); signoff sim signoff/samdip.toml logic (build/runs/logic/spec/values.csv); signoff sim signoff/samdip_divq.toml divq --corner tt (build/runs/divq_config_tt/spec/values.csv), at commit 9b5c33f on an 8-core AMD EPYC host, one bench at a time on two of its cores.

Each row is given at every corner it is held at, with its limit, its figure and the margin to the limit (positive where the limit is met). A row with samples gives the worst sample. A figure that no run gave is printed as missing. Stretch rows gate nothing. Source tells whether a figure comes from the loop model, from transistors on the schematic (with the extracted layout of the drawn cells named there) or from an extracted layout alone.

| Row | Description | Corner | Limit | Figure | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| osc_low | Oscillator range, lowest frequency of the band set (transistors) | tt | ≤ 3.12 GHz | 2.906 | 0.214 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml vco --corner tt |
| osc_low | Oscillator range, lowest frequency of the band set (transistors) | ss_hot | ≤ 3.12 GHz | missing |  | missing | schematic, extracted samdip_divq |  |
| osc_low | Oscillator range, lowest frequency of the band set (transistors) | ff_cold | ≤ 3.12 GHz | missing |  | missing | schematic, extracted samdip_divq |  |
| osc_high | Oscillator range, highest frequency of the band set (transistors) | tt | ≥ 3.28 GHz | 3.513 | 0.233 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml vco --corner tt |
| osc_high | Oscillator range, highest frequency of the band set (transistors) | ss_hot | ≥ 3.28 GHz | missing |  | missing | schematic, extracted samdip_divq |  |
| osc_high | Oscillator range, highest frequency of the band set (transistors) | ff_cold | ≥ 3.28 GHz | missing |  | missing | schematic, extracted samdip_divq |  |
| band_overlap | Overlap of adjacent bands, least of all pairs, in percent of their step (transistors) | tt | ≥ 30 % | 206 | 176 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml vco --corner tt |
| band_overlap | Overlap of adjacent bands, least of all pairs, in percent of their step (transistors) | ss_hot | ≥ 30 % | missing |  | missing | schematic, extracted samdip_divq |  |
| band_overlap | Overlap of adjacent bands, least of all pairs, in percent of their step (transistors) | ff_cold | ≥ 30 % | missing |  | missing | schematic, extracted samdip_divq |  |
| spur | Reference spur in tracking, from the detector-pump bench and the oscillator gain (transistors) | tt | ≤ -40 dBc | -86.42 | 46.42 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml pump --corner tt --samples 0 |
| spur | Reference spur in tracking, from the detector-pump bench and the oscillator gain (transistors) | ss_hot | ≤ -40 dBc | missing |  | missing | schematic, extracted samdip_divq |  |
| spur | Reference spur in tracking, from the detector-pump bench and the oscillator gain (transistors) | ff_cold | ≤ -40 dBc | missing |  | missing | schematic, extracted samdip_divq |  |
| static_phase | Static phase error at the detector inputs, untrimmed, magnitude (transistors) | tt | ≤ 50 ps | 21.97 | 28.03 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml pump --corner tt --samples 0 |
| static_phase | Static phase error at the detector inputs, untrimmed, magnitude (transistors) | ss_hot | ≤ 50 ps | missing |  | missing | schematic, extracted samdip_divq |  |
| static_phase | Static phase error at the detector inputs, untrimmed, magnitude (transistors) | ff_cold | ≤ 50 ps | missing |  | missing | schematic, extracted samdip_divq |  |
| static_phase_mismatch | Static phase error at the detector inputs, untrimmed, magnitude, pump mismatch run (transistors) | tt | ≤ 50 ps | missing |  | missing | schematic, extracted samdip_divq |  |
| quad_spacing | Quadrature spacing error at the 1.6 GHz outputs, rising and falling edges, mismatch run (extracted divider with its buffers) | tt | ≤ 5 ps | missing |  | missing | schematic, extracted samdip_divq |  |
| lock_typical | Closed loop on transistors reaches and holds lock from preset codes with a phase error, typical (transistors) | tt | ≥ 1 | 1 | 0 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml loop --corner tt |
| lock_corners | Closed loop on transistors reaches and holds lock from preset codes with a phase error (transistors) | tt | ≥ 1 | 1 | 0 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml loop --corner tt |
| lock_corners | Closed loop on transistors reaches and holds lock from preset codes with a phase error (transistors) | ss_hot | ≥ 1 | missing |  | missing | schematic, extracted samdip_divq |  |
| lock_corners | Closed loop on transistors reaches and holds lock from preset codes with a phase error (transistors) | ff_cold | ≥ 1 | missing |  | missing | schematic, extracted samdip_divq |  |
| power | Power from the 1.8 V supply, every analog block with its loads (transistors) | tt | ≤ 36 mW | 23.24 | 12.76 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml loop --corner tt |
| model_agreement | Model against transistors on the phase-step and frequency-step responses, worse of the two (model and transistors) | tt | ≤ 20 % | 2.013 | 17.987 | met | model against the loop bench's transistor run | signoff sim signoff/samdip.toml loop --corner tt |
| model_agreement | Model against transistors on the phase-step and frequency-step responses, worse of the two (model and transistors) | ss_hot | ≤ 20 % | missing |  | missing | model against the loop bench's transistor run |  |
| model_agreement | Model against transistors on the phase-step and frequency-step responses, worse of the two (model and transistors) | ff_cold | ≤ 20 % | missing |  | missing | model against the loop bench's transistor run |  |
| tracking_bw | Tracking bandwidth, closed-loop -3 dB (model) | tt | 1.5 to 3 MHz | 2.213 | 0.713 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| tracking_bw | Tracking bandwidth, closed-loop -3 dB (model) | ss_hot | 1.5 to 3 MHz | missing |  | missing | model |  |
| tracking_bw | Tracking bandwidth, closed-loop -3 dB (model) | ff_cold | 1.5 to 3 MHz | missing |  | missing | model |  |
| peaking | Jitter-transfer peaking in tracking (model) | tt | ≤ 1.5 dB | 0.9683 | 0.5317 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| peaking | Jitter-transfer peaking in tracking (model) | ss_hot | ≤ 1.5 dB | missing |  | missing | model |  |
| peaking | Jitter-transfer peaking in tracking (model) | ff_cold | ≤ 1.5 dB | missing |  | missing | model |  |
| acquisition_bw | Dual-edge acquisition bandwidth, closed-loop -3 dB (model) | tt | ≤ 10 MHz | 4.291 | 5.709 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| acquisition_bw | Dual-edge acquisition bandwidth, closed-loop -3 dB (model) | ss_hot | ≤ 10 MHz | missing |  | missing | model |  |
| acquisition_bw | Dual-edge acquisition bandwidth, closed-loop -3 dB (model) | ff_cold | ≤ 10 MHz | missing |  | missing | model |  |
| lock_time | Lock from a preset band with 1% frequency error, either sign, worst starting phase, until the phase error stays within 10 ps of its settled value (model) | tt | ≤ 5 us | 3.545 | 1.455 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| lock_time | Lock from a preset band with 1% frequency error, either sign, worst starting phase, until the phase error stays within 10 ps of its settled value (model) | ss_hot | ≤ 5 us | missing |  | missing | model |  |
| lock_time | Lock from a preset band with 1% frequency error, either sign, worst starting phase, until the phase error stays within 10 ps of its settled value (model) | ff_cold | ≤ 5 us | missing |  | missing | model |  |
| jitter | Integrated jitter 10 kHz to 50 MHz, tracking (model estimate from simulated sensitivities and device noise) | tt | ≤ 1.5 ps | 0.5594 | 0.9406 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| jitter | Integrated jitter 10 kHz to 50 MHz, tracking (model estimate from simulated sensitivities and device noise) | ss_hot | ≤ 1.5 ps | missing |  | missing | model |  |
| jitter_stretch (stretch) | Integrated jitter 10 kHz to 50 MHz, tracking, stretch (model estimate) | tt | ≤ 1.2 ps | 0.5594 | 0.6406 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| jitter_stretch (stretch) | Integrated jitter 10 kHz to 50 MHz, tracking, stretch (model estimate) | ss_hot | ≤ 1.2 ps | missing |  | missing | model |  |
| dual_speedup (stretch) | Dual-edge lock time shorter than single-edge, stretch (model) | tt | ≥ 30 % | -1.722 | -31.722 | missed | model | signoff sim signoff/samdip.toml model --corner tt |
| dual_speedup (stretch) | Dual-edge lock time shorter than single-edge, stretch (model) | ss_hot | ≥ 30 % | missing |  | missing | model |  |
| dual_speedup (stretch) | Dual-edge lock time shorter than single-edge, stretch (model) | ff_cold | ≥ 30 % | missing |  | missing | model |  |
| logic_bench | Failed checks in the self-checking logic bench around the model | tt | ≤ 0 | 0 | 0 | met | model and logic | signoff sim signoff/samdip.toml logic |
| logic_cases | Cases run by the logic bench, calibration failure among them | tt | ≥ 4 | 68 | 64 | met | model and logic | signoff sim signoff/samdip.toml logic |
| logic_reset | Outputs unknown after reset in the Icarus reset test | tt | ≤ 0 | 0 | 0 | met | logic in Icarus | signoff sim signoff/samdip.toml logic |
| flow_routed | Violations left after detailed routing in the stock OpenROAD flow | tt | ≤ 0 | missing |  | missing, pending: not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release | logic, routed |  |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | tt | ≥ 0 ns | missing |  | missing, pending: not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release | logic, routed |  |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | tt | ≥ 0 ns | missing |  | missing, pending: not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release | logic, routed |  |
| fb_fall_offset | Falling edge of fbclk from the midpoint of its rising edges, worst magnitude, so the switch to tracking moves the phase by under 10 ps (transistors) | tt | ≤ 15 ps | 0.59 | 14.41 | met | schematic | signoff sim signoff/samdip.toml div16 --corner tt |
| fb_fall_offset | Falling edge of fbclk from the midpoint of its rising edges, worst magnitude, so the switch to tracking moves the phase by under 10 ps (transistors) | ss_hot | ≤ 15 ps | missing |  | missing | schematic |  |
| fb_fall_offset | Falling edge of fbclk from the midpoint of its rising edges, worst magnitude, so the switch to tracking moves the phase by under 10 ps (transistors) | ff_cold | ≤ 15 ps | missing |  | missing | schematic |  |
| band_switch_oxide | Supply less the largest voltage across any band-switch gate oxide, over every band and the control window (transistors) | tt | ≥ 0 V | 0.1041 | 0.1041 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml vco --corner tt |
| band_switch_oxide | Supply less the largest voltage across any band-switch gate oxide, over every band and the control window (transistors) | ss_hot | ≥ 0 V | missing |  | missing | schematic, extracted samdip_divq |  |
| band_switch_oxide | Supply less the largest voltage across any band-switch gate oxide, over every band and the control window (transistors) | ff_cold | ≥ 0 V | missing |  | missing | schematic, extracted samdip_divq |  |
| drift_hold | Least distance from the vslow that brings the band kept at one end of -40 to 105 C and 1.71 to 1.89 V to 3.2 GHz at the other end, with vctrl at mid, to the ends of the slow path's 0.3 to 1.3 V (transistors) | tt | ≥ 50 mV | 283.2 | 233.2 | met | schematic, extracted samdip_divq | signoff sim signoff/samdip.toml vco --corner tt |
| drift_hold | Least distance from the vslow that brings the band kept at one end of -40 to 105 C and 1.71 to 1.89 V to 3.2 GHz at the other end, with vctrl at mid, to the ends of the slow path's 0.3 to 1.3 V (transistors) | ss_hot | ≥ 50 mV | missing |  | missing | schematic, extracted samdip_divq |  |
| drift_hold | Least distance from the vslow that brings the band kept at one end of -40 to 105 C and 1.71 to 1.89 V to 3.2 GHz at the other end, with vctrl at mid, to the ends of the slow path's 0.3 to 1.3 V (transistors) | ff_cold | ≥ 50 mV | missing |  | missing | schematic, extracted samdip_divq |  |
| lock_time_duty | Worst of the lock_time cases over reference duties from 40 to 60% in 0.5% steps, printed with the duty where it is worst (model) | tt | ≤ 5 us | 3.576 | 1.424 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| lock_time_duty | Worst of the lock_time cases over reference duties from 40 to 60% in 0.5% steps, printed with the duty where it is worst (model) | ss_hot | ≤ 5 us | missing |  | missing | model |  |
| lock_time_duty | Worst of the lock_time cases over reference duties from 40 to 60% in 0.5% steps, printed with the duty where it is worst (model) | ff_cold | ≤ 5 us | missing |  | missing | model |  |
| drift_bw_low | Lowest tracking bandwidth with band and trim held from a calibration at one end and the loop settled at the other, over the corner, -40 C 1.71 V and 105 C 1.89 V of its process, each way; the end files in tests/cases/model/drift come from make drift-params, runs at b91d13a and 2f48909 (model) | tt | ≥ 1.5 MHz | 1.979 | 0.479 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| drift_bw_low | Lowest tracking bandwidth with band and trim held from a calibration at one end and the loop settled at the other, over the corner, -40 C 1.71 V and 105 C 1.89 V of its process, each way; the end files in tests/cases/model/drift come from make drift-params, runs at b91d13a and 2f48909 (model) | ss_hot | ≥ 1.5 MHz | missing |  | missing | model |  |
| drift_bw_low | Lowest tracking bandwidth with band and trim held from a calibration at one end and the loop settled at the other, over the corner, -40 C 1.71 V and 105 C 1.89 V of its process, each way; the end files in tests/cases/model/drift come from make drift-params, runs at b91d13a and 2f48909 (model) | ff_cold | ≥ 1.5 MHz | missing |  | missing | model |  |
| drift_bw_high | Highest tracking bandwidth over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | tt | ≤ 3 MHz | 2.444 | 0.556 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| drift_bw_high | Highest tracking bandwidth over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | ss_hot | ≤ 3 MHz | missing |  | missing | model |  |
| drift_bw_high | Highest tracking bandwidth over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | ff_cold | ≤ 3 MHz | missing |  | missing | model |  |
| drift_peaking | Highest jitter-transfer peaking over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | tt | ≤ 1.5 dB | 1.028 | 0.472 | met | model | signoff sim signoff/samdip.toml model --corner tt |
| drift_peaking | Highest jitter-transfer peaking over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | ss_hot | ≤ 1.5 dB | missing |  | missing | model |  |
| drift_peaking | Highest jitter-transfer peaking over the same drifted lock points as drift_bw_low, end files from make drift-params, runs at b91d13a and 2f48909 (model) | ff_cold | ≤ 1.5 dB | missing |  | missing | model |  |
| quad_spacing_corners | Quadrature spacing error at the 1.6 GHz outputs, rising and falling edges, nominal devices at every corner (extracted divider with its buffers) | tt | ≤ 5 ps | 0.3368 | 4.6632 | met | extracted layout | signoff sim signoff/samdip_divq.toml divq --corner tt |
| quad_spacing_corners | Quadrature spacing error at the 1.6 GHz outputs, rising and falling edges, nominal devices at every corner (extracted divider with its buffers) | ss_hot | ≤ 5 ps | missing |  | missing | extracted layout |  |
| quad_spacing_corners | Quadrature spacing error at the 1.6 GHz outputs, rising and falling edges, nominal devices at every corner (extracted divider with its buffers) | ff_cold | ≤ 5 ps | missing |  | missing | extracted layout |  |
<!-- end of electrical table -->

## Power by block

The IP draws 12.9 mA from its 1.8 V supply at tt, 23.2 mW against the 36 mW limit of the `power` row. The control logic runs from the digital supply and is not in the `power` row. The flow's power report gives it about 3.2 mW at the slow corner and 4.6 mW at the fast one, with OpenSTA's default switching activity, so this is an estimate (the logic flow note, `signoff sim signoff/samdip.toml flow` at 854c872). With the logic the total stays under 28 mW. The oscillator and the four CML-to-CMOS buffers take four fifths of it. These figures come from transistors, from `make power-blocks` at 8591586 (the power-by-block document), a 50 ns run of the whole `samdip_top` deck, schematic with the extracted divider. It starts as the loop bench's ten-cycle run does, on band 6, trim 5 and vctrl 0.661 V from the loop bench's run at tt at 9b5c33f, and each block's current is read through a 0 V source in its own vdd over three reference cycles. The detector is held in reset during the run, so the table leaves out what its flip-flops and the pump's pulses draw in lock.

| Block | Instances | Current (mA) | Power (mW) |
|---|---|---|---|
| `samdip_vco` | oscillator | 4.013 | 7.22 |
| `samdip_divq` | quadrature divider | 2.282 | 4.11 |
| `samdip_c2c` | output buffers on I and Q | 3.092 | 5.57 |
| `samdip_c2c` | feedback buffer and its twin on Q, with the twin's dummy load | 2.973 | 5.35 |
| `samdip_div16` | feedback divider | 0.071 | 0.13 |
| `samdip_pfd` | detector, held in reset | 0.004 | 0.01 |
| `samdip_cp` | charge pump | 0.193 | 0.35 |
| `samdip_lf` | loop filter, preset ladder and window comparators | 0.052 | 0.09 |
| `samdip_slow` | slow tuning path | 0.031 | 0.06 |
| `samdip_bias` | bias generator | 0.151 | 0.27 |
| IP | every block | 12.862 | 23.15 |
| PHY clock buffer stand-ins | one `clkinv_4` on each output, loads of the bench | 0.018 | 0.03 |
| Supply | all of the above | 12.880 | 23.18 |

The loop bench's `power_mw` at tt, from its ten-cycle run in lock with the same loads (`signoff sim` of the loop bench at 9b5c33f), is 23.24 mW. The supply here gives 0.06 mW (0.2%) less. The two runs differ in the detector, which runs in lock there, and in their windows (95 to 210 ns there). The run took 238 s of ngspice analysis time for 8080 time points on one thread of an 8-core AMD EPYC host with a load average of about 5.

## Registers

The register block is described in full in the control logic's register document. A write is taken on the rising edge of `clk` while `reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register is 8 bits wide. Reserved bits and the unmapped addresses 8 to 15 read 0.

| Address | Register | Bits | Field | Reset | Access | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 | RW | 1 leaves OFF for BIAS, 0 returns to OFF and clears the calibration |
| 0 | CTRL | 1 | restart | 0 | W, reads 0 | clean start one cycle after the write, BIAS when enable is 1, else OFF |
| 0 | CTRL | 3:2 | mode | 0 | RW | 0 auto, 1 dual only, 2 single only; 3 is refused |
| 0 | CTRL | 4 | band override | 0 | RW | `band` follows BAND, and BAND is skipped |
| 0 | CTRL | 5 | trim override | 0 | RW | `trim` follows TRIM, and KCAL is skipped |
| 1 | BAND | 3:0 | band | 8 | RW | writes set the override code, reads return the `band` in use |
| 2 | TRIM | 3:0 | trim | 8 | RW | writes set the override code, reads return the `trim` in use |
| 3 | STATUS | 0 | locked | 0 | RO | |
| 3 | STATUS | 1 | lol | 0 | W1C | set on every loss of lock, drives `lol` |
| 3 | STATUS | 2 | cal_fail | 0 | RO | cleared by restart, reset or enable 0 |
| 3 | STATUS | 3 | timeout | 0 | W1C | set on every ACQ timeout that returns to calibration |
| 3 | STATUS | 4 | refused | 0 | W1C | set by a refused write |
| 3 | STATUS | 7:5 | state | 0 | RO | 0 OFF, 1 BIAS, 2 BAND, 3 KCAL, 4 ACQ, 5 TRACK, 6 FAIL |
| 4 | KCAL | 7:0 | difference | 0 | RO | count difference D of the last KCAL, in feedback half cycles, held within 0 to 255 |
| 5 | LOCKCFG | 7:0 | quiet | 112 | RW | ACQ ends once `far` has been low for 4 × quiet cycles in a row on the rising edge; 0 is refused |
| 6 | CLOCKS | 0 | ref_stop | 0 | W1C | the watchdog found the reference stopped, and reads 1 while it stays stopped |
| 6 | CLOCKS | 1 | fb_stop | 0 | W1C | `fbclk` stopped outside OFF, BIAS and FAIL, which parks the loop in FAIL |
| 6 | CLOCKS | 2 | ref_lost | 0 | RO | the watchdog's flop, 1 while the reference is missing |
| 6 | CLOCKS | 3 | single fallback | 0 | RO | ACQ left dual mode for a duty offset or after a dual-mode timeout |
| 7 | WINDOW | 0 | low | 0 | RO | `vctrl_low`, synchronised, live |
| 7 | WINDOW | 1 | high | 0 | RO | `vctrl_high`, synchronised, live |
| 7 | WINDOW | 2 | edge | 0 | W1C | set in TRACK, once armed, when low or high has been 1 for 16 cycles in a row, drives `window` |
| 7 | WINDOW | 3 | armed | 0 | RO | set in TRACK once low and high have both been 0 for 16 cycles in a row, or 2^22 cycles (41.9 ms) after the preset last held vslow at mid, and cleared while the preset is on |

A refused write (a mode of 3, a BAND or TRIM above 15, a LOCKCFG of 0) changes nothing but STATUS.refused. A restart clears the sticky flags, the calibration results and KCAL, and keeps CTRL, the override codes and LOCKCFG.

## Modes

After reset the logic is in OFF. Writing CTRL.enable starts the sequence below, which calibrates the band and the loop gain and then acquires and holds lock. The cycles are reference cycles of 10 ns, and the times at tt come from the start-up table below.

| State | Drives | Leaves when | Goes to | Cycles | At tt (model) |
|---|---|---|---|---|---|
| OFF | `pd` 1, `preset` 1 at mid, band 8, trim 8 | enable 1 | BIAS | | |
| BIAS | `pd` 0, `fast` 1, `preset` 1 at mid, `pump_en` 0, band 8 | 200 cycles | BAND | 200 | 2.00 µs |
| BAND | `preset` 1 at mid, the band under trial | five measurements of 48 cycles' settling, 256 cycles' count and 2 cycles' judgement, with a recount of 2048 cycles when a count is ambiguous | KCAL, or FAIL when the nearest band misses 3.2 GHz by more than 5 half cycles | 1530, or 3628 with the recount | 15.30 µs |
| KCAL | `preset` 1 at low, then at mid | two measurements of 254 cycles' settling, 8192 cycles' count and 2 cycles' judgement | ACQ, or FAIL when D is below 67 or above 194 | 16896 | 168.96 µs |
| ACQ, preset | `preset` 1 at the level whose count was nearest the target | 128 cycles | pull-in | 128 | |
| ACQ, pull-in | `preset` 0, `pump_en` 1 (released on a reference falling edge), `dual` 1 | `far` low for 8 cycles in a row, or a 128-cycle window whose feedback count holds 256 ± 1 half cycles | settling | | |
| ACQ, settling | `dual` 0 | `far` low for 4 × LOCKCFG cycles in a row (448 at reset) | TRACK | 584 and up in all of ACQ | 5.98 µs in all of ACQ |
| TRACK | `dual` 0, `pump_en` 1, `locked` 1 | loss of lock: a count over 256 cycles that misses 512 half cycles by 4 or more, or `far` high for 4 cycles in a row | ACQ with `lol` set, the pump still running and no preset | | |
| FAIL | `preset` 1 at mid, `pump_en` 0, `dual` 0, `cal_fail` 1 | restart, enable 0 or reset | BIAS or OFF | | |

ACQ times out 2000 cycles after entry. When `dual` is still 1 at the timeout and the last window held its count, only the phase has failed to settle, so ACQ sets the single fallback and continues on the rising edge. Every other timeout sets STATUS.timeout and returns to BAND. A stopped reference restarts BAND or KCAL, and holds ACQ or TRACK in ACQ with the pump off and vctrl on C1 until it returns. A stopped `fbclk` in BAND, KCAL, ACQ or TRACK parks the loop in FAIL with CLOCKS.fb_stop set.

The overrides change the sequence as follows. The sequence reads the override bits when it leaves BIAS or BAND and when ACQ times out, and the codes reach the outputs at once.

| Override | Set by | Drives | Sequence |
|---|---|---|---|
| Fixed band | CTRL.band override, code in BAND | `band` from BAND | BAND is skipped: BIAS goes to KCAL, and a timeout returns to KCAL |
| Fixed trim | CTRL.trim override, code in TRIM | `trim` from TRIM | KCAL is skipped: BAND goes to ACQ, or BIAS with the band fixed too, and ACQ presets at mid |
| Dual only | CTRL.mode 1 | `dual` 1 through ACQ and TRACK | ACQ counts its quiet cycles in dual mode, and leaves dual mode only through the single fallback, when two windows in a row hold their count with `far` high in at least 96 of the second's 128 cycles, or at a dual-mode timeout with a held count |
| Single only | CTRL.mode 2 | `dual` 0 throughout | no pull-in, the quiet count runs on the rising edge from the end of the preset |

## Start-up timing

A cold start from the write of CTRL.enable takes about 192 µs to `locked` at every corner and at the temperature and supply ends of each process, most of it in KCAL's two counts of 8192 cycles. These are model figures, a cold start of the loop model through the Verilated logic on each parameter file (`make startup` at 8509f0c, `samdip-model startup`, with the table in the start-up timing document). The parameter files come from the schematic characterisation with the extracted divider, the corners' from `make model-params` and the ends' from `make drift-params`.

| Parameter file | Supply (V) | Temperature (°C) | BIAS | BAND | KCAL | ACQ | To `locked` | Band | Trim | KCAL count |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 2.00 | 15.30 | 168.96 | 5.98 | 192.25 | 6 | 6 | 124 |
| ss_hot | 1.71 | 105 | 2.00 | 15.30 | 168.96 | 6.53 | 192.80 | 6 | 8 | 110 |
| ff_cold | 1.89 | −40 | 2.00 | 15.30 | 168.96 | 6.15 | 192.42 | 6 | 8 | 112 |
| tt, cold end | 1.71 | −40 | 2.00 | 15.30 | 168.96 | 6.13 | 192.40 | 7 | 7 | 117 |
| tt, hot end | 1.89 | 105 | 2.00 | 15.30 | 168.96 | 6.03 | 192.30 | 6 | 7 | 120 |
| ss, cold end | 1.71 | −40 | 2.00 | 15.30 | 168.96 | 5.98 | 192.25 | 6 | 7 | 117 |
| ss, hot end | 1.89 | 105 | 2.00 | 15.30 | 168.96 | 6.25 | 192.52 | 5 | 7 | 116 |
| ff, cold end | 1.71 | −40 | 2.00 | 15.30 | 168.96 | 6.13 | 192.40 | 8 | 7 | 117 |
| ff, hot end | 1.89 | 105 | 2.00 | 15.30 | 168.96 | 6.63 | 192.90 | 7 | 6 | 126 |

Times are in µs. No start needed BAND's recount. ACQ holds the 128-cycle preset, the pull-in and the 448 quiet cycles, so it lasts longer than the `lock_time` row, which runs from the pump's release until the phase stays within 10 ps.

![Cold start at tt: sequencer state and vctrl, loop model through the Verilated logic on tests/cases/model/tt.params, make startup at 8509f0c](img/startup_tt.png)

## Plots

The tuning, lock and phase-noise plots come from `signoff sim` of the vco, loop and model benches at tt, one bench at a time, at 9b5c33f on an 8-core AMD EPYC host with two cores given to the runs. They were drawn by `make plots-from`, which reads a run folder and runs no bench.

![Tuning curves of the 16 bands at tt, vco bench, schematic loaded by the extracted divider](img/tuning_tt.png)

The grey band is the range from 3.12 to 3.28 GHz that every corner must cover. The operating band at tt is band 6, which reaches 3.2 GHz at 0.70 V.

![Lock transient at tt, settling run of the loop bench: detector, pump, filter and bias on transistors, the oscillator and dividers fitted to their transistor runs](img/lock_tt.png)

The loop is released with the reference 1 ns early in dual mode, switches to the rising edge at 1.5 µs and takes a 0.2% period step at 2.0 µs. Lock is judged on the shaded 20 cycles before the step, where the phase error has a mean of −13.1 ps and stays within 2.2 ps of it.

![Phase noise of the locked output by source at tt, model estimate](img/phase_noise_tt.png)

The phase noise is an estimate from the oscillator's impulse sensitivity function and `.noise` of the blocks at their bias points, shaped by the loop model. The pump sets it inside the loop band. Integrated from 10 kHz to 50 MHz it gives the `jitter` row's 0.559 ps at tt.

![Layout of samdip_divq, 41.5 × 58.0 µm, drawn by layout/samdip_divq.py](img/layout_samdip_divq.png)

The quadrature divider is the drawn block. Its slave latch is the master mirrored about the centre line, so I and Q see the same wiring capacitance. Its own configuration gave SIGNOFF PASS in the clean-clone run of `.ci/run` at fd9651a, with zero DRC errors, an LVS match and the nominal quadrature row met on the extracted layout at every corner.

The start-up plot is under Start-up timing.

## Pending

<!-- pending list: generated by make datasheet (tools/datasheet.py), edit nothing up to its end marker -->
Generated by tools/datasheet.py (make datasheet) from signoff/pending and signoff sim signoff/samdip.toml vco --corner tt (build/runs/vco_tt/spec/values.csv); signoff sim signoff/samdip.toml pump --corner tt --samples 0 (build/runs/pump_tt/spec/values.csv); signoff sim signoff/samdip.toml div16 --corner tt (build/runs/div16_tt/spec/values.csv); signoff sim signoff/samdip.toml loop --corner tt (build/runs/loop_tt/spec/values.csv); signoff sim signoff/samdip.toml model --corner tt (build/runs/model_tt/spec/values.csv); signoff sim signoff/samdip.toml logic (build/runs/logic/spec/values.csv); signoff sim signoff/samdip_divq.toml divq --corner tt (build/runs/divq_config_tt/spec/values.csv), at commit 9b5c33f.

Every item of the pending list is given with its reason. Where an item names a row, its figure is the row's worst over its corners in the runs above, and otherwise the figures are in the reason.

| Item | Figure | Reason |
|---|---|---|
| samdip:spec:flow_routed | flow_routed: missing | not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release |
| samdip:spec:flow_setup | flow_setup: missing | not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release |
| samdip:spec:flow_hold | flow_hold: missing | not built yet: the OpenROAD flow on samdip_ctrl comes with the integration release |
| integration_release | in the reason | not built yet: register map, mode table, start-up timing, the model as a linkable library, and the datasheet |
| mismatch_margin_corners | in the reason | open: make mismatch-corners (doc/mismatch_corners.md) gives worst static phase samples of 53.2 ps at ss_hot (2d7f3dc, with the n-diffusion bias and the slow path) and 29.4 ps at ff_cold (4717f84, the same circuit), and 44.1 ps at tt at 94843a1 (the row, met; 37.5 ps in the clean-clone run at c2d9640), and quadrature worst samples of 5.35 ps at ss_hot (2d7f3dc) and 3.90 ps at ff_cold (dfa43b1, 3.02 ps at 94843a1 before the n-diffusion bias), against 50 and 5 ps and the aim of 40 and 4 ps; attempt 1 (a longer idle buffer) lowered the systematic part; in attempt 2 wider arm-clearing nfets in the detector gave 46.3 ps at ss_hot but were taken back because far then rose on a 44/56 reference at ff_cold (doc/notes/pump-mismatch-corners.md), and wider buffers gave 4.53 ps at ss_hot but were taken back for their 2.9 mA (doc/notes/divq-quadrature-ss-hot.md); at ss_hot the 1.2 V nominal must also fall below about 17 ps (design review DR19) |
| supply_noise | in the reason | not built yet: the oscillator's supply pushing at the operating band (about -220 MHz/V) has no bench figure, and no supply noise density is stated for the jitter row (design review DR25); it comes with the integration release |
| bias_output_matching | in the reason | open: the outputs of samdip_bias differ by about 2.1% rms, and each percent moves a buffer's delay by about 0.3 ps, which eats into the quadrature margin |
| pfd_skew_slow_cold | in the reason | open: up/upb skew of samdip_pfd reaches 23.6 ps at ss, -40 C, 1.71 V against 8.3 to 15.6 ps at the other crossings (make crossings); the static phase there is 27.7 ps, within its row |
| dual_speedup_stretch | in the reason | not met, a stretch row: with the phase settling on the rising edge at any reference duty (design review DR21), the automatic lock takes about as long as the single-edge one, -1.7%, -0.6% and -5.2% at tt, ss_hot and ff_cold in the model bench of the clean-clone run at 987a40e against at least 30%; the single-edge loop's R1 C1 sets the lock time (doc/model.md, Scenarios) |
| ci_two_cores | in the reason | not met yet: a clean-clone .ci/run took 59.5 min and 359 CPU-min on 8 cores at 987a40e (52.4 min and 315 CPU-min at c2d9640, 41.5 min and 256 CPU-min at fd9651a), so 2 cores need about 186 min against 110 at the 1.93 cores a two-core run kept busy; the logic bench's drift ramps add about 3 CPU-min with its fault and the rest of the growth follows the host's load; the last two-core run, at c1f7fb1, was stopped after 66 min (doc/ci_cpu.md, design review DR20) |
| drift_rows_inputs | in the reason | open: drift_bw_low, drift_bw_high and drift_peaking take the end files of each process from the committed runs of make drift-params (b91d13a and 2f48909, schematic) and the corner's three-point band table and slow-path keys from its committed file of make model-params, so only the corner's pump, filter and divider figures come from the model bench's own run; running the twelve end benches in CI would add about 76 CPU-min (4588 CPU-s in make drift-params), which ci_two_cores cannot take |
<!-- end of pending list -->

## Release

The result of the release run is recorded here when the release is cut.
