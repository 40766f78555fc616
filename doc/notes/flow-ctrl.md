# samdip_ctrl through the stock OpenROAD flow

The control logic is taken from `rtl/` to a routed layout on sky130hd by the stock OpenROAD flow. `flow/run.sh` runs it in a run folder outside the sources, and the flow bench (`benches/flow.sh`) reads its three figures from the flow's own reports. The layout routes with no violation and meets hold at both corners. Setup misses by 5.22 ns at the slow corner, on the sequencer's band and gain decisions, and no flow setting we tried closes it. The RTL needs a register on that path (see below), and it is not changed here because the RTL is shared.

## Flow

Every setting lives in `flow/config.mk`, with the SDC, the hooks and `flow/run.sh` beside it.

- Yosys reads the SystemVerilog with its built-in `read_slang` and maps on the slow corner's Liberty. ABC maps the adders, since the kit's full adders gave slow ripple chains.
- The flow repairs and reports two Liberty corners, `slow` (ss_100C_1v60) and `fast` (ff_100C_1v95), and the seed is fixed (`OR_SEED = 1`).
- The core is filled to 30% with a placement density of 0.45, so the router starts with about a third fewer violations.
- Clock tree repair is replaced by `flow/post_cts.tcl`, which reads the SDC again on the built tree, so the port budgets count from the mean clock arrival, and then repairs timing with a hold margin of 0.1 ns. Repair stops after the worst tenth of the failing endpoints (`TNS_END_PERCENT = 10`), because the rows read the worst slack.
- `flow/corners.tcl` runs after the final report and writes `6_finish_corners.rpt`, the worst setup and hold slack of each corner on its own. The stock report gives only the worse of the two.
- The final report extracts parasitics with OpenRCX and the platform's `rcx_patterns.rules`, one RC set for both Liberty corners.

The kit has no view at 1.71 V, the lowest supply of the specification, so each corner is the kit's view beyond the range. The rise delay of `inv_2` at the fourth point of its table shows the ordering.

| View | inv_2 rise delay (ns) | Use |
|---|---|---|
| ss_n40C_1v60 | 0.154 | not used, a supply below the range at −40 °C |
| ss_100C_1v60 | 0.129 | slow corner |
| ss_n40C_1v76 | 0.085 | |
| ff_n40C_1v76 | 0.059 | |
| ff_n40C_1v95 | 0.053 | |
| ff_100C_1v95 | 0.048 | fast corner |

Between 1.60 and 1.76 V at −40 °C the delay falls by a factor of 1.8, so ss at 1.71 V and −40 °C lies near 0.10 ns by interpolation, well under the slow view. At 1.95 V the hot view is the faster one, so ff_100C_1v95 also bounds ff at 1.89 V and 105 °C. The 5% derate comes on top of both.

## Constraints

`flow/samdip_ctrl.sdc` sources `/opt/signoff/sdc.tcl` for `at_mean_arrival`, which gives the register port its clock before the tree and a reference pin at the mean clock arrival after it.

| Constraint | Value | Reason |
|---|---|---|
| `clk` | 10 ns | the 100 MHz reference |
| `fbclk` | 8.333 ns, its own clock | the highest feedback rate, 120 MHz, where the watchdog's falling-edge flops get 4.2 ns from its rising-edge samplers |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | source jitter and the tree estimate before routing |
| Derate | 0.95 early, 1.05 late, cells and nets | the specification's 5% |
| `reg_addr`, `reg_wdata`, `reg_we` | 2.0 ns max, 0.5 ns min | the host's flops on the same reference, with clock-to-output and route at the slow corner |
| `reg_rdata`, `locked`, `lol`, `cal_fail`, `window` | 2.0 ns max, 0.1 ns min | the host's setup and route, so the combinational read keeps 6 ns from `reg_addr` |
| `dual` | 1.5 ns before the rising edge | the detector's dual flop retimes it on the reference rising edge |
| `pump_en` | 1.5 ns before the falling edge | the detector's enable flop samples it on the reference falling edge |
| `pd`, `fast`, `band`, `trim`, `preset`, `plev` | 2.0 ns max, 0 min | levels the analog blocks take without a clock, held to the next edge |
| Drive and load | `buf_2` on every input, 20 fF on `reg_rdata`, 50 fF on the other outputs, 100 fF on `pd` | a small driver and the wire into the blocks, with `pd` reaching every block |

Each crossing keeps a bound with `set_max_delay -ignore_clock_latency` and has its hold check removed by `set_false_path -hold`. There is no other false path and no clock group. The first stage of every synchroniser is named with its register count, so a renamed or lost register stops the flow. The sources are taken by clock domain, because synthesis renames two flops of each Gray counter.

| Crossing | From | To | Bound |
|---|---|---|---|
| Feedback edge counts, Gray coded | `fbclk` registers | `fb_edges.gray_sync.meta` (6) | 4.17 ns |
| Watchdog flag | `fbclk` registers | `ref_lost_synchroniser.meta` | 4.17 ns |
| Reference toggle and the sequencer's hold | `clk` registers | `ref_watch.rise_meta`, `fall_meta`, `hold_meta` | 4.17 ns |
| Reset release | `clk` registers | asynchronous pins of the `fbclk` registers | 4.17 ns |
| Watchdog flag to its ports | `fbclk` registers | `pump_en`, `locked`, `reg_rdata[0]`, `reg_rdata[2]` | 10 ns |
| `far` | port | `far_synchroniser.meta` | 4.17 ns |
| `vctrl_low`, `vctrl_high` | ports | `window_watch.level_synchroniser.meta` (2) | 4.17 ns |
| `rst_n` | port | `reset_pipe` (2) | 4.17 ns |

Half a feedback period keeps at most one Gray bit in flight and leaves each sampler most of its half cycle. The ports of the watchdog flag keep a whole reference period, since nothing takes them before the next reference edge. The four asynchronous inputs also get a zero input delay on `clk`, so `check_setup` finds no unconstrained endpoint, and their bound replaces it. On the routed layout of the run below, every path between the two domains falls under one of these bounds, and `check_setup` is clean.

## Results

All figures come from the routed layout with OpenRCX parasitics, in the run `signoff sim signoff/samdip.toml flow --out build/signoff_flow` at commit c59a0d6.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| Violations after detailed routing | | | `route_violations` = 0 |
| Worst setup slack | −5.2209 ns | +2.4845 ns | `setup_slack_ns` = −5.2209 |
| Worst hold slack | +0.3149 ns | +0.1273 ns | `hold_slack_ns` = 0.1273 |
| Endpoints failing setup | 111 | 0 | |

| Size | Value |
|---|---|
| Cells after synthesis | 1,930 cells, 15,955 µm², 237 of them flops |
| Standard cells in the layout | 3,216 (688 taps, 638 repair buffers, 51 clock buffers and inverters), 22,514 µm² |
| Die | 232.6 × 232.6 µm, 43% of the core filled |

The same layout at typical (tt_025C_1v80) gives +1.97 ns of setup and +0.18 ns of hold slack. That check was run on the run's `6_final` files outside the bench and is not a row. The run took 852 CPU-seconds and 7.1 minutes on three cores (CPU of CI, Flow bench).

## Setup at the slow corner

The worst path starts at `fb_edges.rise_last[0]` and ends at `seq.above_error[7]`. It takes the last cycle's feedback count, forms this cycle's `edges`, adds them into `count_sum`, subtracts the target (`offset`), takes its magnitude (`error_wide`), saturates it to `band_error` and compares it with the best and the above-target errors before `above_error_n`. At the slow corner that is 31 cells and 13.8 ns after the launching flop's output, against 8.5 ns. The 111 failing endpoints are nearly every register of the sequencer (`state`, `timer`, `count`, `step`, the band, trim and error registers and the outputs) and the `lol` and `timeout` flags it sets, all behind the same decisions.

We made the following attempts with the flow alone. Each was a run of `flow/config.mk` as it then stood, in a folder under `build/`, on the working tree before commit 3574269. "Synthesis" means timing of the synthesised netlist without wires at ss_100C_1v60 with the SDC.

| Attempt | Worst setup at slow | Kept |
|---|---|---|
| Stock mapping, the kit's full adders with `SYNTH_ARGS = -noabc`, slow view ss_n40C_1v60, whole flow | −12.58 ns | no, the view lies below the supply range and the adders ripple |
| The same netlist, synthesis | −10.50 ns | no |
| ABC maps the adders, with `-noabc` | −6.01 ns, synthesis | no |
| ABC maps the adders, default `SYNTH_ARGS` | −4.87 ns, synthesis | yes |
| Parallel-prefix adders swapped in by the resizer (`SWAP_ARITH_OPERATORS`, `OPENROAD_HIERARCHICAL`) | −12.47 ns during repair after global routing | no, stopped there |
| ABC delay targets from 1 to 9.5 ns | no change | no |
| Mapping on the slow corner's Liberty | −4.29 ns, synthesis, and −5.02 ns for the whole flow with a 40% core and repair of every endpoint | yes, but 19.2 CPU-minutes |
| A 30% core and repair of the worst tenth | −5.03 ns, whole flow, 15.4 CPU-minutes | no, over the CPU aim |
| The same at placement density 0.45 | −5.22 ns, whole flow, 14.8 CPU-minutes | yes |

The flow cannot take 5 ns out of a path that is too deep for one reference cycle at the slow corner, and the clock, derate and port delays stay as the logic needs them. The fix belongs in `samdip_ctrl_seq` and `samdip_fb_edges`, where either of the following cuts the path about in half.

- Register `edges` in `samdip_fb_edges`. Every count then lags one reference cycle, which each window of BAND, KCAL and TRACK sees alike.
- Take the BAND and KCAL decisions one cycle after `timer_done`, from the registered `count`, so that `offset`, `error_wide` and the comparisons start at a flop.

Either change moves the logic bench's cycle counts and needs its cases rerun.

## Power

The flow's final `report_power` gives the logic's power at both corners of the same run (c59a0d6).

| Corner | Supply | Total | Clock | Sequential | Combinational |
|---|---|---|---|---|---|
| slow, ss_100C_1v60 | 1.60 V | 3.00 mW | 0.85 mW | 0.88 mW | 1.27 mW |
| fast, ff_100C_1v95 | 1.95 V | 4.57 mW | 1.31 mW | 1.35 mW | 1.90 mW |

The activity is OpenSTA's vectorless default, since no VCD or SAIF is read. Every input toggles 1.2·10⁷ times a second (0.1 of the 120 MHz feedback clock) with a duty of 0.5, `clk` runs at 100 MHz and `fbclk` at 120 MHz, and the activity is propagated through the gates and flops. This overstates the sequencer (its state's low bit is propagated at 0.48 toggles a reference cycle, where a start-up of about 200 µs changes state a handful of times and then rests in TRACK) and understates the Gray counters, which it propagates as idle. The figures are therefore estimates, and the clock tree's part depends on the clock rates alone. For the power budget we take 4.6 mW, the fast corner. This is well above the 0.5 mW that the architecture expects from the logic.

## Caveats

- The watchdog flag reaches `locked` and the CLOCKS register bits of `reg_rdata` with no synchroniser in this block, as the RTL intends. The host must synchronise those bits.
- The router skips the LEF58 enclosure rules without a cut class on `mcon` and `via` (DRT-0349), so `route_violations` does not count them. No DRC of the GDS is part of the bench.
- One RC set serves both corners. Sign-off's own timing of a block takes minimum and maximum RC from the kit's rules.
