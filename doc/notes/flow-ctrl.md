# samdip_ctrl through the stock OpenROAD flow

The control logic is taken from `rtl/` to a routed layout on sky130hd by the stock OpenROAD flow. `flow/run.sh` runs it in a run folder outside the sources, and the flow bench (`benches/flow.sh`) reads its three figures from the flow's own reports. The layout routes with no violation and meets setup and hold at both corners with the 5% derate. Setup first missed by 5.22 ns at the slow corner, on the sequencer's band and gain decisions, and no flow setting we tried closed it. Registers on that path in the RTL closed it (see below).

## Flow

Every setting lives in `flow/config.mk`, with the SDC, the hooks and `flow/run.sh` beside it.

- Yosys reads the SystemVerilog with its built-in `read_slang` and maps on the slow corner's Liberty. ABC maps the adders, since the kit's full adders gave slow ripple chains.
- The flow repairs and reports two Liberty corners, `slow` (ss_100C_1v60) and `fast` (ff_n40C_1v95), and the seed is fixed (`OR_SEED = 1`).
- The core is filled to 30% with a placement density of 0.45, so the router starts with about a third fewer violations.
- Clock tree repair is replaced by `flow/post_cts.tcl`, which reads the SDC again on the built tree, so the port budgets count from the mean clock arrival, and then repairs timing with a hold margin of 0.1 ns. Repair stops after the worst tenth of the failing endpoints (`TNS_END_PERCENT = 10`), because the rows read the worst slack.
- `flow/corners.tcl` runs after the final report and writes `6_finish_corners.rpt`, the worst setup and hold slack of each corner on its own. The stock report gives only the worse of the two.
- The final report extracts parasitics with OpenRCX and the platform's `rcx_patterns.rules`, one RC set for both Liberty corners.

Each corner is the kit's view nearest the IP's own corner on its far side. The IP's slow corner is ss at 105 °C and 1.71 V, and the kit has no view at 1.71 V, so we take the lower 1.60 V view at 100 °C. Its fast corner, ff_cold, is ff at −40 °C and 1.89 V, and we take the −40 °C view at 1.95 V, which is also the usual fast view of sign-off. The rise delay of `inv_2` at the fourth point of its table shows the ordering.

| View | inv_2 rise delay (ns) | Use |
|---|---|---|
| ss_n40C_1v60 | 0.154 | not used, a supply below the range at −40 °C |
| ss_100C_1v60 | 0.129 | slow corner |
| ss_n40C_1v76 | 0.085 | |
| ff_n40C_1v76 | 0.059 | |
| ff_n40C_1v95 | 0.053 | fast corner |
| ff_100C_1v95 | 0.048 | checked outside the bench (see Results) |

At 1.60 V the delay falls with temperature, so 105 °C is no slower than the 100 °C view, and a higher supply is faster still. Between 1.60 and 1.76 V at −40 °C the delay falls by a factor of 1.8, so ss at 1.71 V and −40 °C lies near 0.10 ns by interpolation, well under the slow view. At 1.95 V the hot view is slightly faster than the cold one, so ff at 105 °C is the one case the fast corner does not bound, and we time it on the same layout outside the bench. The 5% derate comes on top of every view.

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

All figures come from the routed layout with OpenRCX parasitics, in the run `signoff sim signoff/samdip.toml flow --out build/signoff_flow` at commit 854c872.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| Violations after detailed routing | | | `route_violations` = 0 |
| Worst setup slack | +0.5408 ns | +2.5156 ns | `setup_slack_ns` = 0.5408 |
| Worst hold slack | +0.2828 ns | +0.0923 ns | `hold_slack_ns` = 0.0923 |

The worst setup path at the slow corner runs from `seq.state[0]` through the state decode and the transition logic into `seq.count[3]`. The worst hold check at the fast corner is the removal check of `seq.ref_hold` against the reset release from `reset_pipe[1]`.

| Size | Value |
|---|---|
| Cells after synthesis | 1,939 cells, 16,591 µm², 267 of them flops |
| Standard cells in the layout | 2,723 (696 taps, 141 repair buffers, 66 clock buffers and inverters), 19,165 µm² |
| Die | 237.2 × 237.2 µm, 35% of the core filled |

The same layout was also timed outside the bench on the run's `6_final` netlist and parasitics, with OpenSTA on one Liberty view at a time and the same SDC. These checks are not rows. At ss_100C_1v60 they repeat the bench's figures to the last digit, and at ff_n40C_1v95 they give +2.51 ns and +0.10 ns, within 0.01 ns of the bench's.

| View | Setup slack | Hold slack |
|---|---|---|
| ff_100C_1v95, fast and hot | +2.50 ns | +0.13 ns |
| tt_025C_1v80, typical | +2.13 ns | +0.16 ns |

The run took 489.9 CPU-seconds (`run_cpu_s`) and 4.0 minutes on three cores (CPU of CI, Flow bench).

## Setup at the slow corner

Before the change below, the worst path started at `fb_edges.rise_last[0]` and ended at `seq.above_error[7]`. It took the last cycle's feedback count, formed this cycle's `edges`, added them into `count_sum`, subtracted the target (`offset`), took its magnitude (`error_wide`), saturated it to `band_error` and compared it with the best and the above-target errors before `above_error_n`. At the slow corner that was 31 cells and 13.8 ns after the launching flop's output, against 8.5 ns. The 111 failing endpoints were nearly every register of the sequencer (`state`, `timer`, `count`, `step`, the band, trim and error registers and the outputs) and the `lol` and `timeout` flags it sets, all behind the same decisions. The run at c59a0d6 gave −5.2209 ns of setup and +0.1273 ns of hold slack, the latter at ff_100C_1v95.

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

The flow cannot take 5 ns out of a path that is too deep for one reference cycle, so the path was cut in the RTL with three changes.

- `samdip_fb_edges` registers `edges`, so the sequencer's counts start at a flop. Every count then takes its edges one reference cycle later.
- BAND, KCAL and TRACK hold each count for two cycles after its window. The target's offset, the magnitude and its saturation are registered in the first (`band_error`, `kcal_error`, `at_or_above`, `kcal_sat`), and the decision reads those registers at the end of the second. The settling times give up the two cycles (48 instead of 50 in BAND, 254 instead of 256 in KCAL), so BAND and KCAL keep 1530 (3628 with the recount) and 16896 cycles, and a TRACK count starts every 258 cycles.
- The timer is compared with each state's end in parallel, and the state selects the result, instead of selecting the end first.

The table gives the worst slack of the register paths after synthesis, with the flow settings of this note. Each row is the stock flow's `make synth` and OpenSTA at ss_100C_1v60 with the SDC, on a copy of `rtl/` under `build/`.

| RTL | Worst setup at slow, synthesis |
|---|---|
| As before | −4.29 ns |
| `edges` registered | −1.85 ns |
| `edges` registered, decisions from the count register alone | −0.86 ns |
| Counts judged two cycles after the window, `edges` not registered | −0.17 ns |
| Both | +1.52 ns |
| Both, and the timer compared in parallel (kept) | +2.32 ns |

The second and third rows were prototypes that were not run on the logic bench, and the last two are the RTL of commits e682237 and 41b5133. The whole flow then gives +0.54 ns rather than the synthesis figure, since placement and wires take their share and repair stops once no endpoint fails.

`make logic-test` gives 0 failures in 68 cases at 41b5133, as at dc9da91 before the change. A few of its figures move on the same parameter files:

- the cold start on ss_hot reads KCAL 111 instead of 110, with the same band and trim,
- band_edge on the fast file recounts 11 times in 48 shifts instead of 12,
- the worst K error of the fast file's kcal_sweep is 4.00% instead of 4.07%,
- lol_count sees the jump after 390 cycles instead of 380,
- fb_stop reaches FAIL 9 cycles after the stop instead of 8.

The lock, duty and acquisition cases print the same figures. `samdip-model startup` and `samdip-model lock` at tt, ss_hot and ff_cold give the same output before and after.

## Power

The flow's final `report_power` gives the logic's power at both corners of the same run (854c872).

| Corner | Supply | Total | Clock | Sequential | Combinational |
|---|---|---|---|---|---|
| slow, ss_100C_1v60 | 1.60 V | 3.17 mW | 1.07 mW | 0.99 mW | 1.11 mW |
| fast, ff_n40C_1v95 | 1.95 V | 4.61 mW | 1.53 mW | 1.48 mW | 1.59 mW |

The activity is OpenSTA's vectorless default, since no VCD or SAIF is read. Every input toggles 1.2·10⁷ times a second (0.1 of the 120 MHz feedback clock) with a duty of 0.5, `clk` runs at 100 MHz and `fbclk` at 120 MHz, and the activity is propagated through the gates and flops. This overstates the sequencer (its state's low bit is propagated at 0.99 toggles a reference cycle, where a start-up of about 200 µs changes state a handful of times and then rests in TRACK) and understates the Gray counters, which it propagates as idle. The figures are therefore estimates, and the clock tree's part depends on the clock rates alone. For the power budget we take 4.6 mW, the fast corner. This is well above the 0.5 mW that the architecture expects from the logic. Before the change the same report gave 3.00 and 4.57 mW (c59a0d6, fast corner then ff_100C_1v95).

## Caveats

- The watchdog flag reaches `locked` and the CLOCKS register bits of `reg_rdata` with no synchroniser in this block, as the RTL intends. The host must synchronise those bits.
- The router skips the LEF58 enclosure rules without a cut class on `mcon` and `via` (DRT-0349), so `route_violations` does not count them. No DRC of the GDS is part of the bench.
- One RC set serves both corners. Sign-off's own timing of a block takes minimum and maximum RC from the kit's rules.
