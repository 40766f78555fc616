# Samdip

Samdip is a 3.2 GHz LC clock synthesizer for the PHY of a DRAM interface, on SKY130 at 1.8 V ±5% from −40 to 105 °C. From a 100 MHz reference it makes the 1.6 GHz memory clock (`clk_i`) and its quadrature phase (`clk_q`), which centres the write strobe. The loop is a charge-pump PLL with a dual phase-frequency detector. During acquisition one tristate PFD compares rising edges and a second compares falling edges, so the pump fires twice a reference cycle. In tracking the falling-edge detector is held in reset, and the switch is retimed on a reference rising edge so no pump pulse is cut or created. Reference duty error then cannot become a spur.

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

A slow integrator, `samdip_slow`, drives a second varactor group in the tank over milliseconds and so holds vctrl near the middle of its window while the die drifts after calibration.

Every block is a hand-written SPICE subcircuit in `analog/`, sized on the kit's devices with the reason for each size beside the device. `analog/samdip_top.spice` wires them together with estimated wire loads. The benches load `clk_i` and `clk_q` each with a `sky130_fd_sc_hd__clkinv_4` and 20 fF, which stand for the PHY's first clock buffer.

## Results

The quadrature divider is drawn, and every bench that holds it simulates its extracted layout (capacitance only). The other blocks are schematics. Figures marked model come from the loop model run on parameters that the model bench measures at the same corner. Each comes from the named bench at that corner in a clean-clone run of `.ci/run` at commit 987a40e on an 8-core AMD EPYC host (59.5 minutes, 359 CPU-minutes, empty HOME), and the mismatch figures from 20 fixed-seed samples at tt. The nominal quadrature figures come from the drawn divider's own configuration in the same run. Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band frequency (osc_low) | ≤ 3.12 GHz | 2.906 | 2.883 | 2.941 | vco bench |
| Highest band frequency (osc_high) | ≥ 3.28 GHz | 3.513 | 3.509 | 3.485 | vco bench |
| Least band overlap (band_overlap) | ≥ 30% of a step | 206 | 85 | 271 | vco bench |
| Supply less the largest band-switch oxide voltage (band_switch_oxide) | ≥ 0 V | 0.104 | 0.104 | 0.118 | vco bench |
| Hold margin of the slow path between −40 °C at 1.71 V and 105 °C at 1.89 V (drift_hold) | ≥ 50 mV | 283 | 300 | 291 | vco bench, drift runs |
| Static phase error, worst of vctrl 0.5, 0.85, 1.2 V at the calibrated trim (static_phase) | ≤ 50 ps | 22.0 | 26.6 | 12.1 | pump bench |
| Static phase error, worst of 20 samples (static_phase_mismatch) | ≤ 50 ps | 37.5 | | | pump bench, mismatch run (ss_hot and ff_cold in `doc/mismatch_corners.md`) |
| Reference spur (spur) | ≤ −40 dBc | −86.4 | −93.6 | −84.9 | pump bench |
| Detector-pump gain g | | 1.198 | 1.250 | 1.189 | pump bench |
| Band and trim the calibration picks | | 6, 5 | 6, 8 | 6, 5 | pump and loop benches, as BAND and KCAL pick them |
| Quadrature error, worst of 20 samples (quad_spacing) | ≤ 5 ps | 3.93 | | | divq bench, mismatch run, extracted divider |
| Quadrature error, nominal (quad_spacing_corners) | ≤ 5 ps | 0.34 | 0.42 | 0.28 | divq bench of the drawn divider's configuration, extracted divider |
| Falling edge of `fbclk` off centre (fb_fall_offset) | ≤ 15 ps | 0.59 | 3.85 | 5.14 | div16 bench, loaded by the detector |
| Tracking bandwidth (tracking_bw) | 1.5 to 3 MHz | 2.21 | 2.49 | 2.13 | model bench |
| Peaking (peaking) | ≤ 1.5 dB | 0.97 | 0.75 | 1.24 | model bench |
| Lowest bandwidth with band and trim held from the other end (drift_bw_low) | ≥ 1.5 MHz | 1.98 | 1.86 | 2.17 | model bench, on the end files of `make drift-params` |
| Highest bandwidth with band and trim held from the other end (drift_bw_high) | ≤ 3 MHz | 2.44 | 2.47 | 2.72 | model bench, as above |
| Highest peaking with band and trim held from the other end (drift_peaking) | ≤ 1.5 dB | 1.03 | 0.90 | 1.20 | model bench, as above |
| Acquisition bandwidth (acquisition_bw) | ≤ 10 MHz | 4.29 | 4.56 | 4.23 | model bench |
| Lock time on the band that BAND keeps, worst of ±1% starts and 8 phases (lock_time) | ≤ 5 µs | 3.55 | 4.66 | 2.65 | model bench, through the Verilated logic |
| Lock time, worst over reference duty 40 to 60% in 0.5% steps (lock_time_duty) | ≤ 5 µs | 3.58 at 40% | 4.73 at 60% | 2.77 at 40% | model bench, through the Verilated logic (`doc/duty_table.md`) |
| Dual-edge lock time shorter than single (dual_speedup, stretch) | ≥ 30% | −1.7 | −0.6 | −5.2 | model bench |
| Integrated jitter, 10 kHz to 50 MHz (jitter; stretch 1.2 ps) | ≤ 1.5 ps | 0.56 | 0.64 | | model bench, estimate |
| Phase noise of the locked output at 1 MHz | | −106.5 | −105.5 | | model bench, estimate, dBc/Hz |
| Closed loop locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench, settling run and ten-cycle run |
| Locked phase error, mean | ≤ 100 ps | −13.1 | −36.4 | 1.8 | loop bench, settling run, 1.8 to 2.0 µs |
| Locked phase error, wander about the mean | ≤ 10 ps | 2.2 | 4.4 | 0.02 | loop bench, settling run, 1.8 to 2.0 µs |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | loop bench, ten-cycle run |
| Error pulled by the loop in ten cycles, from 200 ps | | 106 | 111 | 113 | loop bench, ten-cycle run, drift −1.5 / 0.9 / −0.8 ps a cycle |
| Model against transistors (model_agreement) | ≤ 20% | 2.01 | 2.60 | 2.09 | loop bench, worse of phase and frequency step |
| Power (power) | ≤ 36 mW | 23.2 | | | loop bench, ten-cycle run |
| Logic bench failures / cases (logic_bench, logic_cases) | 0 / ≥ 4 | 0 / 68 | | | logic bench |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | logic bench, Icarus |

Every row built so far is met, and the rows not built yet are on the pending list. The lock time has little margin at ss_hot, since the phase now settles on the rising edge at any reference duty and the single-edge loop's R1·C1 sets the lock time (`doc/model.md`, Scenarios). BAND keeps the nearest band at or above 3.2 GHz, so the loop locks below the mid preset, and KCAL counts at the low and the mid preset, next to the lock point (`doc/notes/loop-bandwidth-ss-hot.md`). The loop model takes the operating band's curve from the pump bench's runs of that band. The stretch row for a faster dual-edge lock is not met.

The loop bench judges lock on the two runs that the specification allows in place of the whole transistor deck, which takes over 30 minutes a corner. In the settling run the detector, pump, filter and bias are transistors and the oscillator with both dividers is a phase integrator fitted to the oscillator's own runs at that corner, with the varactors' capacitance on vctrl. It starts with the reference 1 ns early, switches to tracking at 1.5 µs and takes a 0.2% period step at 2.0 µs. In the ten-cycle run every block is transistors, with the extracted divider. It starts in lock, with the reference 200 ps early, and must count 32 oscillator cycles in every feedback cycle and pull the error toward zero. `locked` needs both. The same bench runs the loop model's step with the settling run's band, trim, tuning and capacitance, and `model_error_pct` is the largest difference between the two phase records, each about its own settled mean, over the largest transistor deviation, the worse of the phase step (release to 1.5 µs) and the frequency step (2.0 to 3.5 µs).

The datasheet is `doc/datasheet.md`. The sixteen crossings of process with its passives aligned and crossed, supply and temperature are recorded in `doc/crossings.md` (with the extracted divider), the logic's registers in `doc/registers.md`, the model and its linking in `doc/model.md`, the jitter estimate in `doc/jitter.md`, the supply noise budget in `doc/supply_noise.md`, the start-up timing in `doc/startup.md`, the power by block in `doc/power_blocks.md` and the logic's flow in `doc/notes/flow-ctrl.md`. What is not met is listed in `signoff/pending` with its reasons.

![Tuning curves of the 16 bands at tt](doc/img/tuning_tt.png)

![Lock transient at tt, settling run of the loop bench](doc/img/lock_tt.png)

![Phase noise of the locked output by source at tt, model estimate](doc/img/phase_noise_tt.png)

## Drawn divider

The CML quadrature divider `samdip_divq` is drawn by `layout/samdip_divq.py`, one gdstk script with hand-chosen coordinates. The slave latch is the master mirrored about the centre line with its nets renamed, and the wiring that crosses the centre (a shielded data bus and a clock crossover) is drawn so that I and Q see the same capacitance. Pairs are interdigitated with dummies at the row ends, and the four loads form one common-centroid row. The drawn divider's configuration, `signoff/samdip_divq.toml`, gives SIGNOFF PASS in the clean-clone run at commit fd9651a: zero DRC errors in the kit's KLayout deck and in Magic's full rules, a netgen LVS match, capacitance-only extraction, and `quad_spacing_corners` met at every corner.

| Figure | Value | Run |
|---|---|---|
| Area | 2405 µm² (41.45 × 58.03 µm) | `samdip_divq.area_um2`, `signoff run signoff/samdip_divq.toml`, commit fd9651a |
| Extracted wiring capacitance | 374 fF | `samdip_divq.wiring_fF`, same run, extracted layout |
| Highest input frequency divided, tt / ss_hot / ff_cold | 8.85 / 7.85 / 10.15 GHz | `make divq-compare` at commit 433bb66, extracted layout |

`doc/divq-extraction.md` compares the extracted divider with its schematic at every corner, and `doc/notes/divq-layout.md` describes the floorplan.

![Layout of samdip_divq, drawn by layout/samdip_divq.py (make plots)](doc/img/layout_samdip_divq.png)

## Use

The project needs the machine's sign-off command, `signoff`, together with ngspice, g++, make, pkg-config, Verilator, Icarus Verilog and Yosys with its `read_slang` front end, Magic and Netgen (which `signoff` runs on the drawn divider), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout (for the logic's flow), the SKY130 kit under `$PDK_ROOT`, Debian's `python3-matplotlib` for the plots and `python3-venv`, and gdstk 1.0.2 for the layout script. Run `bash tools/venv.sh` once in a new clone: it installs gdstk from the Python registry into `build/venv`, which every make target that draws the layout uses. The plots are drawn by `/usr/bin/python3`, since the `python3` first on PATH may be another interpreter, and no target installs anything. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `bash tools/venv.sh` | once in a new clone, makes `build/venv` with gdstk 1.0.2 (`make clean` keeps it) |
| `make loop` | builds everything, runs the loop bench at tt as sign-off runs it and shows the bench's stages as it goes (about 20 minutes on an 8-core AMD EPYC host with `bash tools/venv.sh` first, in a fresh clone at commit 71c7bcc), prints the bench's rows and draws `build/loop_tt/lock_tt.png` from the settling run |
| `make test` | builds and runs the tests of the measurement code, the loop model, the logic (lint, synthesis check, Icarus reset test, the reference watchdog's Icarus bench, logic bench) and the benches' own parsers; `.ci/run` calls it before `signoff run` |
| `make install PREFIX=DIR` | installs the loop model for a testbench under DIR (`build/install` without PREFIX, and DESTDIR stages it): one static library, its headers and `samdip-model.pc` (Loop model, Linking the model) |
| `make phase-noise` | runs the model bench at tt and draws the locked output's phase noise by source under `build/phase_noise/` |
| `make plots` | reruns the vco, loop and model benches at tt and redraws the three figures under `doc/img/` from them, and the layout plot from the script |
| `make plots-from PLOTS_FROM=DIR PLOTS_COMMIT=REV` | redraws the tuning, lock and phase-noise figures under `doc/img/` from a signoff run folder (`build/signoff/samdip` after `signoff run`) without rerunning a bench, and the layout plot from the script |
| `make startup` | cold starts of the loop model through the Verilated logic on each corner's and drift end's parameter file, table in `doc/startup.md` and plot in `doc/img/startup_tt.png` (about a second) |
| `make power-blocks` | a 50 ns run of the whole transistor deck at tt that reads each block's supply current, table in `doc/power_blocks.md` (about 4 CPU-minutes, after a loop bench run at tt named by `POWER_FROM`) |
| `make -j2 supply-noise` | runs the vco bench at tt, ss_hot and ss_hot with a regulated 1.51 V, and writes the supply noise budget `doc/supply_noise.md` from the model on those runs |
| `make datasheet DATASHEET_COMMIT=REV DATASHEET_HOST=...` | rewrites the electrical table and the pending list of `doc/datasheet.md` from the `spec/values.csv` of both configurations' signoff runs under `build/signoff/` |
| `make crossings` | runs the short benches, the bias start-up and the bias spread at the sixteen crossings of ss/ff with their passives aligned and crossed, 1.71/1.89 V and −40/105 °C (`CROSSINGS=crossed`, `aligned` or a crossing's name for some of them), and writes the tables of `doc/crossings.md` (about 12,000 CPU-s, 80 minutes on three cores) |
| `make model-params` | runs the model bench at each corner and rewrites the parameter files of the logic bench, `tests/cases/model/{tt,ss_hot,ff_cold}.params` |
| `make -j3 drift-params` | runs the model and oscillator benches at −40 °C 1.71 V and 105 °C 1.89 V of each process and rewrites the end files of the drift rows and ramps, `tests/cases/model/drift/{tt,ss,ff}_{cold,hot}.params`, summary in `build/drift/summary.md` |
| `make duty-table` | writes `doc/duty_table.md`, the lock time over reference duty from 40 to 60% at each corner, from the model's sweep on the committed parameter files, or with `DUTY_FROM=DIR DUTY_COMMIT=REV` from the model bench's own sweeps in a signoff run's folder (the committed table comes from the clean-clone run at fd9651a) |
| `make mismatch-corners` | runs the 20-sample mismatch runs of the pump and divq benches at ss_hot and ff_cold (`MISMATCH_BENCHES`, `MISMATCH_CORNERS`), adds them to `doc/mismatch_runs.csv` and tables every recorded run in `doc/mismatch_corners.md` (about 18 minutes a pump corner and 10 minutes a divq corner on two cores) |
| `make logic-sweep` | the logic bench's calibration sweep on a dense grid |
| `make flow` | runs the flow bench alone, the stock OpenROAD flow on `samdip_ctrl` at the slow and fast Liberty corners under `build/flow/`, and prints its route violations and worst setup and hold slack (about 14 CPU-minutes, 7 minutes on three cores) |
| `make window-corners` | runs the loop filter alone at tt, ss_hot and ff_cold and prints its preset levels, supply and vctrl currents and the window comparators' trip points, under `build/window/` (about 10 s) |
| `make window-mismatch` | the window comparators' trip points in 20 mismatch samples at tt, with their spread (about 80 s) |
| `make model-bench` | after `make loop`, the loop model's CPU time a simulated microsecond beside the settling run's, on that run's parameters |
| `make gds` | draws the divider's layout, `build/gds/samdip_divq.gds`; `make layout-plot` draws it to `build/layout/samdip_divq.png` |
| `make divq-compare` | runs the divq bench with the input frequency sweep on the schematic and the extracted divider at each corner, table in `build/divq_compare/table.md` (about 20 minutes) |
| `make loop-whole` | runs the whole transistor deck at tt for 3.5 µs (over 30 minutes) and draws its lock plot under `build/loop_tt_whole/` |

`make loop` exits 0 whenever the bench ran to its end, even where a row of the bench is missed. It fails when the bench stopped or printed no lock figure, and when matplotlib is missing. `.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `samdip_top` |
| `layout/` | the divider's layout script and its plot generator |
| `benches/` | the sign-off benches (`vco`, `pump`, `divq`, `div16`, `model`, `loop`, `logic`, `flow`), the jitter sources, the power-by-block deck and their decks |
| `bench/` | the behavioural loop, with stand-ins on the blocks' port lists, not product |
| `measure/` | C++17 measurement code behind `samdip-measure`, with its tests |
| `model/` | the C++17 loop model behind `samdip-model`, around the Verilated logic, with its tests |
| `rtl/` | the control logic `samdip_ctrl` in SystemVerilog |
| `flow/` | the logic's stock OpenROAD flow: configuration, constraints and run script |
| `examples/` | a start-up program built against the installed model |
| `signoff/` | the two configurations (the loop, and the drawn divider), the locked limits and the pending list |
| `tools/` | gm/ID sweeps (`make gmid`), the crossing runs and plot generators |
| `doc/` | design review, design notes, recorded runs and plots |
| `tests/` | test inputs we wrote (`cases/`) and planted faults (`faults/`) |
