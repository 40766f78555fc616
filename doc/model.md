# Loop model

The loop model is a C++17 library, `build/lib/libsamdip_model.a`, with a command, `build/bin/samdip-model`, on top. It reads one corner's parameters, picks the band and the trim as the logic does, and then runs the loop in one of three ways. A linear analysis gives the bandwidth rows. An exact event-driven engine runs the two detectors, the pump, the filter, the oscillator and the dividers edge by edge under a controller, and gives lock time and the settling run that is compared with the transistors. A sampled-loop engine runs the difference equation of "A novel dual PFD charge-pump phase locked loop" for its stability cases. A fourth part integrates jitter from noise sources. The exact engine runs under a controller, which is either the Verilated `samdip_ctrl` or a built-in sequencer that the reference's cases and the settling run use. The engines themselves do not depend on Verilator, and programs that link the library link `CTRL_LIB` after it, with `-pthread`.

## Parameters

A parameter file holds one corner as `name = value` lines, with `#` starting a comment. Every key below must appear exactly once, with three exceptions. `pump_gain_width_s` may be left out. The band table (`vco_v0_v` to `vco_v2_v` and every `band<b>_f<k>_hz`) may be left out as a whole but not in part. `linear`, `lock`, `lock-duty` and `jitter` then need the operating band's measured table (`--tuning` and `--band`), `step` needs `--band`, `--trim` and `--tuning`, and `startup` and `bench`, which search every band, refuse the file. `cvar_f` may be left out for a `step` given `--cvar`, and every other command refuses a file without it. A missing, repeated, unknown or unreadable entry stops the command with a message that names it, and so does a value out of range (a tuning curve that does not rise, presets out of order, a negative capacitance). The message gives the file and, for a key that is present, its line.

The ranges are wider than the design's, so that a characterisation run a little beyond a corner still reads, but a wrong unit or a slipped digit does not.

- `vdd_v` lies within 1.62 to 1.98 V, the supply range of 1.71 to 1.89 V with 0.09 V either side.
- `temp_c` lies within −55 to 150 °C.
- `ratio` is a whole number from 1 to 65536.
- The presets, the tuning points, the slow path's rails and the ends of the tuning range lie between 0 and `vdd_v`.

| Key | Unit | Meaning |
|---|---|---|
| `corner` | | corner name, one word |
| `vdd_v`, `temp_c` | V, °C | supply and temperature (the temperature sets R1's noise) |
| `fref_hz`, `ratio` | Hz, | reference frequency and the feedback divide ratio N |
| `r1_ohm`, `c1_f`, `c2_f` | Ω, F | loop filter |
| `cvar_f` | F | varactor capacitance on vctrl, added to C2 |
| `ip_trim0_a` .. `ip_trim15_a` | A | pump current at each trim code |
| `pump_gain_g` | | detector-pump gain g near lock, net charge per unit of phase over Ip·T |
| `pump_gain_width_s` | s | how long into each UP XOR DN interval g holds, after which the pulse carries Ip; without it g holds throughout |
| `pump_mismatch` | | (I_DN − I_UP)/I_UP, signed |
| `reset_pulse_s` | s | detector reset pulse, the UP/DN overlap in lock |
| `leakage_a` | A | leakage into vctrl, signed |
| `static_offset_s` | s | reference path slower than the feedback path inside the detector, signed |
| `divider_delay_s` | s | oscillator edge to `fbclk` rising edge |
| `fb_fall_offset_s` | s | extra delay of the `fbclk` falling edge, signed |
| `far_window_s` | s | UP XOR DN interval above which `far` is set |
| `preset_low_v`, `preset_mid_v`, `preset_high_v` | V | preset ladder levels |
| `window_low_v`, `window_high_v` | V | vctrl below which `vctrl_low` and above which `vctrl_high` rise; optional as a pair, and reading the window flag without them is an error |
| `vco_v0_v` .. `vco_v2_v` | V | tuning points, 0.5, 0.85 and 1.2 V |
| `band<b>_f<k>_hz` | Hz | oscillator frequency of band b (0 to 15) at tuning point k (0 to 2) |
| `slow_gain_hz_per_v` | Hz/V | Ks, the slow path's varactors (optional, with the other `slow_` keys) |
| `slow_time_s` | s | the slow integrator's time constant Ts |
| `slow_mid_v`, `slow_min_v`, `slow_max_v` | V | vslow's level under the preset and its two rails |
| `tuning_min_v`, `tuning_max_v` | V | vctrl range over which the exact engine tunes the oscillator (optional, both or neither) |

Each band's tuning curve is linear between its three points and extended along its end segments. With a tuning range, the exact engine holds the frequency at each end's value beyond it, for the pump's output range and the varactors' end; the calibration and the linear analysis keep the extended curve.

## Characterisation

The model bench (`benches/model.sh`) writes the parameter file of its corner from block runs at that corner (`benches/model/characterise.sh`). It then runs `linear`, `lock` and `lock-duty` on it, and `jitter` at tt and ss_hot, each with the pump bench's tuning table of its band (`--tuning` and `--band`).

| Run | Gives |
|---|---|
| pump bench, for the model (band search, presets, Kvco, tuning table about lock, currents, filter, static phase, the detector's two lock decks) | `r1_ohm`, `c1_f`, `c2_f`, `ip_trim<t>_a`, `pump_gain_g`, `pump_mismatch`, `reset_pulse_s`, `leakage_a`, `static_offset_s`, the presets, the operating band and its tuning table |
| varactor runs, the pump bench's band at its `tuning_lock_v`, held and with a 20 mV step | `cvar_f` |
| divide-by-16 bench | `divider_delay_s`, `fb_fall_offset_s` |
| far deck | `far_window_s` |
| charge deck, at the pump bench's band and trim | `pump_gain_width_s` |
| window deck, vctrl swept down and up past both comparators (`benches/model/window.sh`) | `window_low_v`, `window_high_v` |
| jitter sources, at tt and ss_hot, on the pump bench's band | the sources of `jitter` |

The varactor runs are the loop bench's: its oscillator deck (`benches/loop/bands.sp`, the oscillator with the quadrature divider, its four buffers, the divide-by-16 and the filter on vctrl) run for 26 ns, and `benches/loop/cvar.awk` on the two records (see the note on the varactor capacitance). The bench prints `cvar_pf`, `cvar_vctrl_v`, `varactor_cpu_s` and `varactor_time_points`. The oscillator bench does not run, so the file carries no band table. `make model-params` runs the oscillator bench beside the model bench and adds its table, since the logic bench's cold starts search every band. The loop bench's characterisation (`characterise.sh step`) leaves out the varactor runs and `cvar_f` as well, since its step is given the bench's own.

## Calibration and loop gain

The band is the one nearest 3.2 GHz among those at or above 3.2 GHz at the mid preset, as the logic's BAND keeps it, the lower code on a tie; only when no band reaches 3.2 GHz is the nearest of all taken. KCAL's count difference is D = 8192·(f(mid preset) − f(low preset))/3.2 GHz, and the trim is 8 + round(ln(D0/D)/ln 1.065), clamped to 0..15, with D0 = 55.296 (150 MHz/V at 1.8 V). `linear`, `lock` and `jitter` take `--tuning CSV --band B`, a bench's finer table of the band its own calibration picked on transistors (the model bench passes the pump bench's); that band is then taken as it is, its curve is the table, linear between its points, and the trim comes from the table's presets. The lock point is where the band's curve reaches N·fref, and Kvco is the slope of the curve there. The loop gain is K = g·Ip·R1·Kvco/N.

## Linear analysis

The open loop is

    G(s) = g·Ip/(2π) · Z(s) · 2π·Kvco/(N·s),    Z = (R1 + 1/(s·C1)) ∥ 1/(s·C2'),    C2' = C2 + Cvar

with Kvco in Hz/V. The closed loop is H = G/(1 + G). `bw_mhz` is the first frequency above the peak of |H| where |H| falls to 1/√2, and `peaking_db` is the peak of |H|. `acq_bw_mhz` is the same with the detector gain doubled, for dual-edge acquisition. With C2' = 0 the loop is the second-order loop with ωn² = K/τ and ζ = ωn·τ/2, and the tests check the model against that closed form.

## Exact event-driven engine

The engine advances from event to event. Between events the pump current is constant, so every quantity has a closed form and nothing is stepped.

- Detectors. The rising-edge and falling-edge tristate PFDs are separate state machines. A flop sets on its edge unless it is already set or held. When UP and DN of the rising PFD are both high, both clear one reset pulse later. The falling PFD clears one reset pulse after (UP_rise OR UP_fall) AND (DN_rise OR DN_fall) goes high, which includes the cross-reset of a falling PFD that disagrees with the rising one. The pump sees UP_rise OR UP_fall and DN_rise OR DN_fall.
- Release timing. `pump_en` is sampled on the reference falling edge and releases the rising PFD. `dual AND enable` is sampled on the reference rising edge and holds or releases the falling PFD, so a change of `dual` takes effect at the next rising edge. `pd` holds both detectors and has no other effect in the model, and `fast` has none.
- Pump enable. As the detector is built, `pump_en` low resets both PFDs without a clock. Whenever the engine reads a `pump_en` of 0 from the controller, all four flops clear at that instant and stay held, even with the reference stopped. Only the release waits for the reference edges above.
- Far flag. When the rising PFD's two outputs meet, `far` is set if the UP XOR DN interval that just ended exceeds `far_window_s`, and the controller is told.
- Pump. The current into vctrl is g·Ip(trim)·(UP − (1 + mismatch)·DN) + leakage. The gain g scales both switch currents, so the detector-pump gain near lock is g·Ip and the mismatch stays a fraction of the UP current. g holds while UP and DN are both on and over the first `pump_gain_width_s` of each interval with one of them alone, and Ip alone flows for the rest of that interval. A pulse Δ longer than the width thus carries Ip·(Δ + (g − 1)·width), as the transistors do (see below). The reset overlap therefore leaves a static error of mismatch × reset pulse, and leakage one of −leakage·T/(g·Ip).
- Filter. With a constant current i, the total charge C2'·v + C1·v1 rises linearly, and the voltage across R1, u = v − v1, relaxes as u(t) = u∞ + (u0 − u∞)·exp(−t/τ2), with u∞ = i·R1·C1/(C1 + C2') and τ2 = R1·C1·C2'/(C1 + C2'). So vctrl is a + b·t + c·exp(−t/τ2) over each interval. With C2' = 0, vctrl steps by i·R1 at each switching instant.
- Preset. While the preset switch is closed, vctrl sits at the ladder level and C1 relaxes toward it through R1.
- Oscillator. The phase is the integral of f(vctrl(t)) over the band's curve. Each interval is split where vctrl crosses a knot of the curve (found by bisection on each monotone piece of the trajectory), and each piece integrates in closed form. The time of the next divider toggle is found by a Newton iteration inside a bisection bracket, to within 1e-13 of a cycle.
- Dividers. `fbclk` toggles every N/2 oscillator cycles. The rising edge reaches the pin after `divider_delay_s` and the falling edge after `divider_delay_s + fb_fall_offset_s`. The static offset delays the reference or the feedback path inside the detector.
- Controller. The engine calls `clock_ref(level, time)` and `clock_fb(level, time)` at the pins' edges and `set_far(bool)` at each rising comparison, and reads `outputs()` (pd, fast, band, trim, dual, pump_en, preset, plev) after each call. Band, trim and preset act at once, `pump_en` and `dual` through the detector's retiming.

## Controllers

`LogicController` (`model/logic.hpp`) drives the Verilated `samdip_ctrl`. The reference's edges drive `clk`, the `fbclk` pin's edges drive `fbclk`, and `far` follows the engine's flag, each evaluated at once. Its outputs are read after every call, and `locked`, `lol`, `cal_fail` and the register port are read through the controller. Before the engine runs, `start` holds `rst_n` low for one cycle of the controller's own clock, waits out the two-edge release, and makes the given register writes one cycle each. While the engine runs, a posted write is taken on the next reference rising edge. The controller records each change of STATUS.state with the time of the edge that showed it.

The engine can also run in steps, advancing to one time after another and giving its result at the end, with the same edges as a single run. Between steps a program can read the rising detector's last comparison, vctrl and the pump's UP and DN, move every band by a frequency or open the pump, which the logic bench uses for its loss-of-lock and timeout cases.

## Stopped clocks

We model the two ways a clock can go missing in the loop.

- Reference stop. `Reference::stop(from, to)` holds the pin at its level at `from` and removes every edge in [from, to). The reference's phase runs on through the stop, so the edges after it are those of the running clock. When the running clock's first edge after `to` would repeat the held level, it is dropped too, and the pin waits for the next edge the other way. A reference stopped while high therefore falls at the running clock's first falling edge from `to` on, and one stopped while low rises at its first rising edge from `to` on. Several stops may be given, and one that ends before it starts or starts before 0 is refused.
- Feedback stop. `Engine::stop_feedback(true)`, beside `open_pump`, holds `fbclk` at its level. The oscillator and the divider keep running, but neither the detectors nor the controller see a feedback edge until `stop_feedback(false)`, and the first edge after it is dropped when it would repeat the held level.

With the reference stopped, the next `fbclk` rising edge sets DN and nothing resets it, which is the failure of the design review's DR18. A controller that then drops `pump_en` clears DN at that instant, and vctrl moves on the leakage alone, at leakage/(C1 + C2'). The tests check both, with `pump_en` dropped on an `fbclk` edge.

The built-in sequencer raises `pump_en` and opens the preset switch on the first reference rising edge after its release time. It then pulls in with both detectors until `far` has been low at 8 reference rising edges in a row, or until 128 rising edges in dual mode have brought 256 ± 1 feedback edges, and drops `dual`. It enters tracking once `far` has then been low at LOCKCFG = 448 rising edges in a row, as the logic does (samdip_ctrl registers, section Acquisition). It can also hold dual mode until a set time, or run single-edge throughout.

The phase error of a cycle is the nearest `fbclk` rising edge less the reference rising edge, positive when `fbclk` is late, as `samdip-measure` takes it.

## Scenarios

`samdip-model lock` runs every case through the logic. BAND, TRIM and CTRL are written with the band and trim the calibration picks as overrides, so BIAS (200 cycles) leads straight into ACQ. Every ladder level is set to the vctrl at which the oscillator runs 1% fast or slow, so ACQ's 128-cycle preset holds it there, and C1 starts at the same voltage. The logic then releases `pump_en` on a reference falling edge, pulls in on both edges and counts LOCKCFG (448) quiet cycles on the rising edge alone. The band register shows its reset code (8) until the first reference edge takes the override, and the oscillator runs on the written band from the start, so that it needs no other band's curve. With the overrides the release depends on the logic alone, so a first run finds it, and the oscillator's start phase puts the first `fbclk` rising edge after it 0 to 7 eighths of a period behind the reference, 180° among them. The falling edges carry the parameter file's `fb_fall_offset_s`. Each run lasts 15 µs after the release and must end in TRACK on the written band without `lol`. The settled value is the mean error over the run's last microsecond, which must stay within ±10 ps of it and within 100 ps of zero, or the command fails. Lock time runs from the rising detector's release to the first cycle after the last one outside ±10 ps of the settled value. `lock_time_us` is the worst of the 16 runs in the automatic mode, `lock_time_single_us` the worst of the same 16 cases with CTRL's mode forced to single, and `dual_speedup_pct` is 100·(single − dual)/single.

The reference runs at 50% duty in every scenario unless a duty is given. The lock cases, through the built-in sequencer or through the logic, take one as a fraction of the period. `samdip-model lock --duty PCT` runs the cases through the logic at that duty, in percent from 30 to 70, and prints it as `ref_duty_pct`. Without the option the command runs at 50% and prints the same figures as before.

Away from 50%, the falling detector compares edges that are (duty − 1/2)·T apart at zero phase, and dual mode settles where the rising detector's error offsets half of that. On `typical.params` (model, both detectors held on for 6 µs, mean error over the last microsecond) the lock point is −495.2 ps at 40% duty, 4.4 ps at 50% and +509.0 ps at 60%, and single-edge lock stays at zero phase. The rising detector's UP XOR DN interval of about 0.5 ns then exceeds the file's `far_window_s` of 0.43 ns every cycle, so a sequencer that waits for quiet cycles never leaves ACQ (DR17). Counting the quiet cycles in dual mode also let tracking start up to 0.5 ns from where the rising edge later held the phase (DR21). Dual mode therefore serves the pull-in only, in the logic and in the built-in sequencer, and the rising edge settles the phase. The tests drive the built-in sequencer by hand through both exits of the pull-in and the quiet count after them, check that the automatic lock reaches tracking at 40% and 60%, and run the sequencer through the engine at 40, 45, 50 and 60% duty, where the phase moves by less than 10 ps once tracking starts.

The switch removes what dual mode gave the lock time. The phase now settles on one detector, so the automatic lock takes about as long as the single-edge one and `dual_speedup_pct`, the stretch row on the single-edge lock time over the automatic one at 50%, turns slightly negative. The figures below are from `samdip-model lock --params tests/cases/model/C.params` (model through the logic, 50% duty, the parameter files of the extracted divider) at bd13785, and before the switch from the same files with the sequencer of 8470ad0. The last column is the model bench's own run at ss_hot (`signoff sim signoff/samdip.toml model --corner ss_hot` at 01c7db3, schematic with the extracted divider), whose lock cases run on the operating band's finer tuning table.

| Corner | `lock_time_us` | `lock_time_single_us` | `dual_speedup_pct` | `lock_time_us` before | Model bench |
|---|---|---|---|---|---|
| tt | 3.555 | 3.505 | −1.4 | 3.205 | |
| ss_hot | 5.055 | 5.005 | −1.0 | 4.775 | 4.765, single 4.725, worst over duty 4.814 at 58.5% |
| ff_cold | 2.645 | 2.485 | −6.4 | 2.625 | |

The stretch row asks for 30%, which neither sequence met. In exchange, the worst automatic lock over 40 to 60% duty falls from 8.44 to 3.59 µs at tt.

With the phase settling on the rising edge, the lock time is set by the single-edge loop. After the pull-in, C1 still holds most of the charge that the 1% step needs, and the phase error that drives it there decays with about R1·C1 (0.77 µs at tt, 0.99 µs at ss_hot from the files' `r1_ohm` and `c1_f`), whichever detector did the pull-in. A dual-mode pull-in halves that phase error only while dual mode lasts, and it doubles again at the switch, so no switch point gives the automatic lock much over the single-edge one. The lock time at ss_hot therefore has about 0.2 µs of margin in the model bench. On the files without the finer table the same cases give 5.055 µs, over the limit, so the rows are judged on the bench's figures and the files serve the logic bench. A shorter R1·C1 would buy margin at the cost of peaking (C1 at 0.9 of its value gives 4.56 µs at ss_hot and 1.41 dB of peaking at ff_cold on the files), and was not taken.

`samdip-model lock-duty` runs the 32 cases of `lock` at every duty from 40 to 60% in 0.5% steps, 41 duties counted as whole steps from the lower end. It prints `lock_time_duty_us`, the worst automatic lock over all duties, and `lock_time_duty_worst_pct`, the duty where it falls (the lowest duty on a tie), with `lock_time_duty_single_us`, the worst single-edge lock, and `duty_points`. `--from`, `--to` and `--step` give another range within 30 to 70%. A falling range, a step not above zero or not dividing the span into whole steps, and a sweep of more than 401 duties are refused before anything runs. With `--out` the command writes `duty_pct,lock_time_us,lock_time_single_us`, one line per duty. We sweep in small steps because the lock time can jump between neighbouring duties, as at 50%, and a coarse table hides both the jump and the worst cases between its points (the design review, DR21).

The model bench runs the sweep at its corner after `lock`, on the same parameters and tuning table, and keeps `lock_duty.csv` in its run folder. The `lock_time_duty` row holds `lock_time_duty_us` to 5 µs. `make duty-table` runs the sweep on `tt.params`, `ss_hot.params` and `ff_cold.params` and writes `doc/duty_table.md`, the datasheet's table of every duty at the three corners with the worst of each, through `tools/duty_table.py`. With `DUTY_FROM` set to a signoff run's folder and `DUTY_COMMIT` to its commit, it takes the model bench's own sweeps from that run instead, which use the operating band's finer tuning table and give the row. The committed table comes that way from the clean-clone run of `.ci/run` at fd9651a, where the worst is 3.58 µs at 40% (tt), 4.81 µs at 58.5% (ss_hot) and 2.80 µs at 40% (ff_cold).

`samdip-model startup` is a cold start from OFF with no overrides. Enable is written, vctrl sits at the mid preset and C1 starts at 0 V. The engine runs BIAS, BAND, KCAL and ACQ under the logic until TRACK, and 2 µs beyond, and fails when the logic reaches FAIL or has not locked within 400 µs. It prints the time spent in each state, `time_to_locked_us` from the clock edge that took the enable write to the edge that showed TRACK, the band, trim and KCAL difference chosen, Kvco at the chosen band's lock point, and `gain_ratio`, which is Ip·R1·Kvco/N over its target of 8.52e6/s (100 µA, 22 kΩ, 150 MHz/V and N = 32, over the nominal detector-pump gain of 1.21, which the logic cannot measure). The ratio uses the Kvco at the lock point, while KCAL sees the secant between the low and the mid preset, so a bent tuning curve moves the two apart. With `--out` it writes `time_s,state,vctrl_v,error_s` at each reference rising edge for a plot.

`samdip-model step` repeats the loop bench's settling run. The oscillator runs free at the start vctrl (by default the ladder level nearest 3.2 GHz) with the preset held. The first compared reference edge comes 1 ns before the predicted `fbclk` edge after 0.2 µs, `pump_en` rises one cycle before it, dual mode ends at 1.5 µs, the reference period grows by 0.2% from the first rising edge after 2.0 µs, and the run ends at 3.5 µs. It writes `time_s,error_s,vctrl_v` for each reference cycle and prints the start error, the mean and wander over 1.8 to 2.0 µs, and the step residual at the end, as the loop bench does. With `--compared` it takes the transistor run's first compared edge in place of its own, and starts the oscillator at the phase that puts a feedback edge 1 ns after it, so that both runs share every reference edge. The loop bench passes it.

For the model agreement, the loop bench gives the step the settling run's own band, trim and preset level, its tuning table of that band and the varactor capacitance it measured. The table (`vctrl_v` and `freq_hz` columns, found by name, both rising, at least two rows) replaces the band's three points, so the model's oscillator is the fitted one, and the capacitance replaces `cvar_f`, so the model carries the same C on vctrl. The step prints the band, trim, Kvco at the lock point and C2' it ran with. A missing or garbled table, or a code out of range, stops the command.

The loop bench's `model_error_pct` is the worse of the phase-step and frequency-step figures. `samdip-measure compare` pairs the two records cycle by cycle and fails when they do not start on the same reference edge. The figures below are the records of the clean-clone CI run at 365110a (schematic, extracted divider), compared again with the model run on the settling run's compared edge.

| Corner | Phase step | Frequency step | `model_error_pct` | As printed at 365110a |
|---|---|---|---|---|
| tt | 1.36% | 1.62% | 1.62 | 1.62 |
| ss_hot | 1.49% | 4.51% | 4.51 | 9.76 |
| ff_cold | 1.29% | 0.88% | 1.29 | 1.29 |

At ss_hot the model's run was 9.34 ns ahead of the transistors' and each of its cycles was paired with the transistors' next one (see the note on the model agreement at ss_hot).

## Sampled-loop engine and the reference's cases

Between two comparisons, T = π/ωi apart in dual mode and 2π/ωi with one detector, the pump runs for tp = |θe|/ωi at ±Ip into R in series with C. Following the reference's section "Analytical Studies",

    θe(n+1) = θe(n) + Δω·T − Ko·[Vx(n)·T + ip·R·tp + ip·tp²/(2C) + ip·tp·(T − tp)/C]
    Vx(n+1) = Vx(n) + ip·tp/C

Linearised, this is (z − 1)² + a(1 + x)(z − 1) + a·x = 0 with a = Ko·Ip·R/ωi and x = T/τ, stable for a < 4/(2 + x). On Kτ that is 2/[x(1 + x/2)] in dual mode (x = π/(ωi·τ)) and 1/[x(1 + x)] with one detector, the reference's equation (10). The engine finds its bound by raising Ip until an error of 1 µrad no longer decays over 20,000 comparisons.

For the reference's loop at 37 kHz (Ko = 9 kHz/V, Ip = 0.309 mA, R = 6.8 kΩ, C = 0.022 µF), from `samdip-model reference`:

| Figure | Closed form | Model |
|---|---|---|
| (Kτ)dual | 5.658 | 5.658 |
| Sampled bound on (Kτ)dual | 21.18 | 21.18 |
| Sampled bound on Kτ, one detector | 10.153 | 10.153 |
| Exact engine's limit | a = 1, Ip = 0.605 mA | Ip = 0.604 mA, (Kτ)dual = 11.07, VCO overload |

The exact engine fails well before the sampled bound. While a DN pulse lasts, the oscillator runs at ωi − Ko·Ip·R, which reaches zero at a = 1. The engine stops there and reports the overload as its reason.

The reference's normalised cases (ωi/K = 10, damping 0.5, frequency steps Δω/K = ±2, phase steps ±6 rad) are tests. The sampled engine's peak error for a frequency step lies within 20% of the linear second-order loop's (1.09 rad single, 0.64 rad dual), and dual mode settles in about half the cycles. In the exact engine, DN pulses last θe/ωi as in the difference equation, so the −2 step matches the sampled engine within 10%. UP pulses end early, at θe/(ωi + Ko·Ip·R), so the +2 step peaks higher, by up to 1 + a. At this normalisation a = 0.63, and the first DN pulse of a −6 rad step would take the oscillator just below zero frequency. The tests therefore let the oscillator stop there rather than end the run. Every ±6 rad case, single and dual, ends at zero phase and none at 180°.

## Jitter estimate

`samdip-model jitter` reads noise sources as `offset_hz,source,kind,value` rows, log-log interpolated between the given offsets, which must cover 10 kHz to 50 MHz. Each source reaches the output phase (rad²/Hz, one-sided, at N·fref) through its own transfer in tracking.

| Kind | Input | Transfer to the output phase |
|---|---|---|
| `oscillator_phase` | rad²/Hz at 3.2 GHz, free running | 1/(1 + G) |
| `pump_current` | A²/Hz into vctrl, cycle-averaged | 2π·Kvco·Z/(s·(1 + G)) |
| `feedback_timing` | s²/Hz at the `fbclk` edge | 2π·N·fref·G/(1 + G) |
| `output_timing` | s²/Hz, added after the loop | 2π·N·fref |
| `slow_voltage` | V²/Hz on vslow | 2π·Ks/(s·(1 + G)) |

A voltage on vslow moves the frequency by Ks per volt, as a voltage on vctrl does by Kvco, so it meets the same high-pass as the oscillator's own noise. Ks is `--slow-gain` (Hz/V) when given, else the file's `slow_gain_hz_per_v`, and the command refuses a `slow_voltage` source without either. R1's own noise, 4kT·R1 in series with C1, enters as the current e/(R1 + 1/(s·C1)) into vctrl and is printed as `jitter_r1_ps`. The spectra are integrated over 10 kHz to 50 MHz, and the rms phase over 2π·N·fref gives `jitter_ps` and one `jitter_<source>_ps` each. The command writes the output phase noise by source for a plot. The figure is an estimate, as good as its sources and the linear loop, and the command says so.

## Limits

- The oscillator follows its tuning curve at once, with no amplitude or start-up dynamics, and the engine stops when the curve would need a negative frequency.
- The detector is ideal apart from its reset pulse, static offset and `far` window. Pulses have no rise time, and g with its width stands for everything that makes the real pump's charge differ from Ip times the pulse width.
- The linear analysis and the jitter estimate see the tracking loop as continuous in time, which is fair while the bandwidth stays far below fref.
- The band table holds three tuning points a band. Only the operating band's curve comes from a measured table (`--tuning`), and the lock cases and the linear analysis never leave that band.
- vctrl is not held within the rails, and without a tuning range the oscillator follows the extended curve at any vctrl. A large phase error at the release drives it well outside them in the first cycles of ACQ, where the real pump would leave saturation. The cold start on `typical.params` reaches −0.93 V there, since the release happens with the feedback half a period from the reference.

## Slow path and drift

BAND and KCAL run once at power-up, and the die then moves over −40 to 105 °C and 1.71 to 1.89 V with the band and trim held (the design review, DR16). A second varactor group on the node vslow takes the drift, so that vctrl stays in the middle of its window. vslow is driven by a slow integrator of vctrl and held at its own mid level while `preset` is 1. The oscillator then runs at

    f = f_band(vctrl) + Ks·(vslow − V_smid),    dvslow/dt = (vctrl − V_pmid)/Ts,    V_smin ≤ vslow ≤ V_smax

with V_pmid the file's `preset_mid_v`, V_smid `slow_mid_v` and Ts `slow_time_s`. A file without the `slow_` keys has no slow path, and every figure it gives is the same as before, bit for bit (`linear`, `lock`, `lock-duty`, `startup`, `step` and the logic bench on the committed files, compared before and after the change).

The engine updates vslow once a reference period, on a fixed grid from t = 0, by the area of vctrl − V_pmid over the period just ended, divided by Ts, and clips it to its rails. The area comes from each interval's closed form, so the integral itself is exact, and only its effect on the frequency waits for the next update. Between updates Ks·(vslow − V_smid) is a constant offset on the band's curve, so each interval still integrates in closed form. With Ts = 500 reference periods, one update moves vslow by at most |vctrl − V_pmid|/500. The slow loop closes at about ωs = Ks/(Kvco·Ts), 32 kHz for Ks = Kvco and Ts = 5 µs, where the half-period hold adds a phase lag of ωs·T/2, about 0.001 rad. A closed form of vslow with its rails would have split every interval at the rail crossings for no visible gain.

The integrator sets the mean of vctrl to V_pmid, so the settled lock point of a band is

    vslow = V_smid + (N·fref − f_band(V_pmid))/Ks,    vctrl = V_pmid

unless that vslow lies beyond a rail. vslow then rests on the rail and vctrl moves to where f_band(vctrl) = N·fref − Ks·(rail − V_smid). The integrator references the file's mid preset even when a scenario moves the ladder (the lock cases set every level to their start vctrl). In the linear analysis the slow path multiplies the open loop by 1 + ωs/s, and it adds nothing when vslow rests on a rail. Note that it costs more peaking than its distance from the bandwidth suggests. On `drift_cold.params` (ωs/2π = 34 kHz against 2.76 MHz) the peaking rises from 0.83 to 0.99 dB and the bandwidth by 1%, from `samdip-model linear` with and without the slow path at ec6e55a (model), so Ks/Ts must be chosen with the peaking row in view. The slow path also pulls the phase while it settles after lock, by (df/dt)/(f·ωn²), and with Ts = 5 µs that keeps the lock cases on `drift_cold.params` outside the 10 ps band until 9.1 µs (see the note on the lock time with a fast slow path).

### Two ends

A second parameter file gives the other temperature and supply end, and a drift state x from 0 to 1 places the loop between them. Every numeric key and every tuning table is taken as (1 − x)·a + x·b, so x = 0 gives the first file exactly and x = 1 the second. This includes the pump currents, R1, the capacitors, the presets and the slow path's own keys. Measured tuning tables blend on the union of their knots, where both are still linear, so the blend is exact. The two files must share `fref_hz`, `ratio` and the tuning points, and give the same optional keys, or the command stops and names the difference. `linear` and `lock` take the pair as `--params A --params-end B --drift X`.

`samdip-model drift --params A --params-end B` calibrates at A as BAND and KCAL pick (the model's own rule, the one the logic's sequence is tested against), holds the band and the trim, and gives the settled lock point at B: vctrl, vslow, whether vslow rests on a rail, whether vctrl lies within the tuning range, Kvco, the bandwidth and the peaking. It then does the same from B to A. `drift_bw_mhz_min`, `drift_bw_mhz_max` and `drift_peaking_db` are taken over the two drifted lock points, and `drift_rails` counts those on a rail.

The measured ends come from `make -j3 drift-params`, which runs the model and oscillator benches at −40 °C and 1.71 V and at 105 °C and 1.89 V for each process (the pair that `drift_hold` uses), with `--at temp=T --at vdd=V` on the process's sign-off corner, and writes `tests/cases/model/drift/{tt,ss,ff}_{cold,hot}.params` as `make model-params` writes a corner's file: the model bench's parameters, the oscillator bench's band table and the slow-path keys. The files sit in their own folder because `ss_hot.params` and `ff_cold.params` already name the corners' files. The runs leave out the jitter sources (`MODEL_JITTER=skip`), which no parameter reads. The twelve runs took 4588 s of CPU in all, three at a time.

The model bench prints the drift figures at its corner. It runs `samdip-model drift` between its own parameters and each end file of its process, and between the two ends, each pair in both directions, and prints the lowest `drift_bw_mhz_min`, the highest `drift_bw_mhz_max` and `drift_peaking_db`, and `drift_rails` as the count of the six drifted lock points on a rail. The rows `drift_bw_low`, `drift_bw_high` and `drift_peaking` hold them to the limits of `tracking_bw` and `peaking`. The three calls take about 0.01 s of CPU.

These calls run on three-point band tables, not on the pump bench's finer table of the operating band that the bench's `linear` and `lock` use. A blend needs the same kind of table at both ends, and the finer table exists only at the bench's own temperature and supply, while the end files carry the oscillator bench's table of every band at 0.5, 0.85 and 1.2 V. The bench's own parameters therefore take the band table and slow-path keys of its corner's committed file from `make model-params`, which must be at the run's temperature and supply. A run moved off them with `--at` prints no drift figures, and its drift rows stay unmeasured. The three-point table gives another Kvco at the lock point than the finer one, so the calibration can pick another trim (trim 7 at the tt cold end against 6 in that end's own model bench run) and the bandwidth differs by a few percent from `bw_mhz` at the same end.

From the model bench at each corner (`MODEL_JITTER=skip signoff sim signoff/samdip.toml model --corner C` at 32b4a0c, end files from the runs at b91d13a and 2f48909, schematic characterisation, model):

| Corner | `drift_bw_mhz_min` | `drift_bw_mhz_max` | `drift_peaking_db` | `drift_rails` |
|---|---|---|---|---|
| tt | 1.979 | 2.444 | 1.028 | 0 |
| ss_hot | 1.862 | 2.466 | 0.898 | 0 |
| ff_cold | 2.173 | 2.725 | 1.198 | 0 |

Between the two ends alone (`samdip-model drift --params drift/P_cold.params --params-end drift/P_hot.params` at 32b4a0c):

| Process | Calibrated cold, run hot: band, trim, vslow, bandwidth, peaking | Calibrated hot, run cold |
|---|---|---|
| tt | 7, 7: 0.816 to 1.023 V, 2.054 MHz, 1.003 dB | 6, 7: 0.895 to 0.695 V, 2.414 MHz, 0.922 dB |
| ss | 6, 7: 0.774 to 1.000 V, 1.862 MHz, 0.898 dB | 5, 7: 0.844 to 0.632 V, 2.382 MHz, 0.782 dB |
| ff | 8, 7: 0.848 to 1.019 V, 2.268 MHz, 1.150 dB | 7, 6: 0.915 to 0.748 V, 2.173 MHz, 1.198 dB |

vctrl settles at the mid preset of the end it runs at (0.80 V at 1.71 V, 0.89 V at 1.89 V), and vslow stays 0.27 V or more from its rails of 0.3 and 1.3 V. The lowest bandwidth comes from a calibration at the cold end run hot, where the band's Kvco has fallen to 117 MHz/V at ss against 173 MHz/V the other way.

On the made-up pairs in `tests/cases/model` (written by `tools/drift_params.sh` from `typical.params`, with Ks = 150 MHz/V, Ts = 5 µs, vslow from 0.3 to 1.5 V about 0.9 V and window thresholds of 0.6 and 1.1 V), from `samdip-model drift` at ec6e55a (model):

| Pair | Calibrated at A, run at B: vctrl, vslow, bandwidth, peaking | Calibrated at B, run at A |
|---|---|---|
| `drift_cold`, `drift_cold_offset` (every band 20 MHz lower) | 0.846 V, 0.957 V (0.824 V at A), 2.78 MHz, 0.99 dB | band 7: 0.846 V, 0.624 V, 2.78 MHz, 0.99 dB |
| `drift_cold`, `drift_hot_held` (48 MHz lower, 0.8 of the span, Ip +5%, R1 +7.6%) | 0.846 V, 1.143 V, 2.52 MHz, 1.07 dB | band 6, trim 13: 0.846 V, 0.424 V, 3.55 MHz, 0.86 dB |
| `drift_cold`, `drift_hot_beyond` (160 MHz lower) | 1.454 V, rail at 1.5 V, beyond the tuning range | band 3: 0.336 V, rail at 0.3 V, beyond the tuning range |

### Temperature ramp

`run_drift_ramp` (`model/logic.hpp`) runs a cold start through the logic at the first file of a pair, with BAND and KCAL at that end, settles for 40 µs in TRACK, and then moves the drift state from 0 to 1 and back in two straight ramps, with the band and trim held. The engine takes the blended parameters every 16 reference periods and at each end of a ramp, and keeps vctrl, C1's voltage, vslow and the oscillator's phase across each change. A retune rebuilds every band's curve, which took about a quarter of a measured ramp's CPU when it ran every period, and a step of the state is then under 10⁻⁵ of the way. The window comparators' thresholds blend with the rest, so the logic's `window` pin sees the thresholds of the present state. The engine keeps no edge or phase record over a ramp, since a ramp is millions of periods. A watch function sees the logic and the loop once a period, and the ramp records when `lol` and `window` first rise and how far vslow then is from its nearer rail.

The logic bench ramps each measured pair from either end, six cases, and takes 5·Ts each way, Ts the longer `slow_time_s` of the two files, with 1 ms as the least. The integrator's time constant is then short against the ramp, and vctrl lags the mid preset by about Ts·ΔV_slow/T_ramp. A case passes when `lol` never rises, the state stays TRACK, and `window` does not rise while vslow is more than 1 mV from both of its rails. The flag is meant to warn that the slow path has used up its range, so a flag with range left is a failure (the made-up pair `drift_cold_narrow`, `drift_hot_narrow`, whose low threshold lies above the lock point, fails this way in `make logic-drift-planted`). Since the flag is armed only once vctrl has been inside the window, or 2^22 cycles after the preset, that pair's flag can arm by time alone, so the bench starts its ramps 42 ms into TRACK for a pair whose mid preset lies beyond a threshold.

From `build/bin/logic-bench` on the committed files at 196b96a (model, end files from the schematic):

| Calibrated at, ramped to | Each way | vctrl | vslow | Least vslow margin | `lol`, `window` |
|---|---|---|---|---|---|
| tt cold, tt hot | 18.58 ms | 0.734 to 0.928 V | 0.839 to 1.009 V | 291 mV | never, never |
| tt hot, tt cold | 18.58 ms | 0.767 to 0.927 V | 0.711 to 0.948 V | 352 mV | never, never |
| ss cold, ss hot | 24.46 ms | 0.674 to 0.931 V | 0.798 to 0.986 V | 314 mV | never, never |
| ss hot, ss cold | 24.46 ms | 0.733 to 0.929 V | 0.648 to 0.940 V | 348 mV | never, never |
| ff cold, ff hot | 13.85 ms | 0.771 to 0.922 V | 0.858 to 1.007 V | 293 mV | never, never |
| ff hot, ff cold | 13.85 ms | 0.772 to 0.921 V | 0.761 to 0.952 V | 348 mV | never, never |

The vctrl span is mostly the mid preset itself, which follows the supply from 0.80 to 0.89 V, with the lag on top. The lowest vctrl, 0.674 V at ss, stays 47 mV above the higher of the pair's two low thresholds (0.565 and 0.627 V).

The made-up pairs stay. On the held pair (Ts = 5 µs, 1 ms each way) vctrl stays within 0.8444 to 0.8476 V while vslow runs from 0.824 to 1.142 V. The pair beyond the slow path's reach is an expected failure, which shows that the case can fail: vslow reaches its rail, `window` rises at 1029.6 µs from the start with no range left, and `lol` follows at 1180.0 µs, so the flag gives 150 µs of warning there.

The six measured cases cost CPU. `benches/logic.sh` at 196b96a printed `run_cpu_s` 153.4 with them and 58.6 with the made-up pairs alone (one run each, side by side with `make test` on an 8-core AMD EPYC host), so they add about 95 s, about 0.5% of CI's CPU (the note on the CPU of CI). A ramp needs about 0.4 s of CPU a simulated millisecond, nearly all of it the engine's own events, and 5·Ts each way is 55 to 98 ms a process for its two cases. Stepping the state every 16 periods in place of every period saved about 10%, and keeping one copy of the reference's edges halved the memory, to about 470 MB for a tt case.

## Pump charge per pulse

The pump bench takes g from the slope of the net charge per cycle at the zero-charge offset, and that slope holds only near lock. The model bench's characterisation runs the detector, pump and filter at the pump bench's band and trim with the feedback 200 ps early and then 200 ps late, at 0.85 V. Half the difference of the two charges, less Ip·200 ps, is the extra charge that g carries, and the width is that charge over (g − 1)·Ip. At tt (`signoff sim signoff/samdip.toml loop --corner tt`, schematic) the extra charge is 0.99 fC and the width 64.9 ps. A finer sweep at tt gave a slope of 1.13 to 1.33·Ip within 60 ps of the zero and 0.96 to 1.01·Ip beyond 150 ps. At ss_hot (`--corner ss_hot`) the extra charge is 1.84 fC and the width 78.8 ps.

## Results on the test parameters

`tests/cases/model/typical.params` holds round values near the typical corner, made up for the tests and not taken from any characterisation run. The figures below come from the model on that file and stand for no corner.

| Command | Figures |
|---|---|
| `samdip-model linear` | band 8, trim 9, K = 12.20e6/s, `bw_mhz` 2.76, `peaking_db` 0.83, `acq_bw_mhz` 5.17 |
| `samdip-model lock` | `lock_time_us` 3.575, `lock_time_single_us` 3.555, `dual_speedup_pct` −0.6 (at bd13785) |
| `samdip-model startup` | BIAS 2 µs, BAND 15.3 µs, KCAL 168.96 µs, ACQ 6.08 µs, `time_to_locked_us` 192.35, band 8, trim 9, `gain_ratio` 1.203 (the file's pump currents are round values, 100 µA at trim 8) |
| `samdip-model step` | start error 999 ps, mean 15.8 ps and wander 1.8 ps over 1.8 to 2.0 µs |
| `make model-bench` | 0.52 ms of CPU a simulated microsecond and 1135 events a microsecond on the parameters of a `make loop` run at tt, beside 144.9 s a microsecond for that run's settling run (507 s for 3.5 µs), a ratio of 2.8e5; one run on an 8-core AMD EPYC host with `make plots` running beside it |

## Logic bench

The logic bench (`make logic-test`, and `benches/logic.sh` in sign-off) closes its loops around the exact engine, which runs the Verilated `samdip_ctrl` through the controller above. It takes a list of parameter files, the nominal corner first, and runs the cold start at each. The calibration sweep scales each file to a ladder Kvco of 100 to 220 MHz/V and a VDD of 1.71 to 1.89 V. The supply scales the ladder and the pump currents with it, and each band's curve is scaled about its middle tuning point, then all bands are moved by −40 to +40 MHz so that the search picks different bands. K is judged as Ip·R1·Kvco/N over its target with the ladder Kvco between the low and the mid preset, the quantity that KCAL can see. The cases that need one corner (the failed calibrations, loss of lock, the ACQ timeout, the registers, the start phases and the dual re-entry) run on the nominal file. The start phases use the overrides and the aligned start of the lock scenario, at −1%, 0 and +1%. A first case checks the bench's own arithmetic, the scaling, the shift and the K ratio, against answers worked from the nominal file.

The bench runs on `tt.params`, `ss_hot.params` and `ff_cold.params`, which `make model-params` writes from the model bench (with the extracted divider), and on two made-up files. `slow.params` has a ladder Kvco of 102 MHz/V at 1.71 V, with R1 and C1 high, and `fast.params` 216 MHz/V at 1.89 V, with R1 and C1 low. The list is set by `LOGIC_PARAMS` in both the make target and the script. The temperature ramp above runs on the pairs that `LOGIC_DRIFT` names in the same two places, the measured ends of each process from either end and the made-up pairs, `--drift A B` for a pair the slow path must hold and `--drift-beyond A B` for one whose `window` and `lol` the bench expects. `--drift-only` runs the ramps alone.

| File | `lock_time_us` | `lock_time_single_us` | `dual_speedup_pct` | Cold start band, trim, ladder K ratio |
|---|---|---|---|---|
| `typical.params` | 3.575 | 3.555 | −0.6 | 8, 10, 0.981 |
| `slow.params` | 5.085 | 5.065 | −0.4 | 8, 15, 1.000 |
| `fast.params` | 2.415 | 2.375 | −1.7 | 8, 1, 0.975 |

The lock times above are from `samdip-model lock` at bd13785. On `slow.params`, a made-up file with R1 and C1 high, both modes take over 5 µs, since the single-edge loop sets the lock time (see the scenarios above); the file is no sign-off corner. The dense sweep (`make logic-sweep`, 175 points a file) keeps K within 4.2% of its target on all three files.

## Commands

| Command | Prints |
|---|---|
| `linear --params F [--params-end F --drift X]` | band, trim, `ip_ua`, `vctrl_lock_v`, `kvco_mhz_per_v`, `loop_gain_per_us`, `bw_mhz`, `peaking_db`, `acq_bw_mhz`, `acq_peaking_db` |
| `lock --params F [--params-end F --drift X] [--duty PCT]` | `lock_time_us`, `lock_time_single_us`, `dual_speedup_pct`, `lock_cases`, `ref_duty_pct` |
| `lock-duty --params F [--from PCT --to PCT --step PCT] [--out CSV]` | `lock_time_duty_us`, `lock_time_duty_worst_pct`, `lock_time_duty_single_us`, `duty_points` |
| `startup --params F [--out CSV]` | `bias_us`, `band_us`, `kcal_us`, `acq_us`, `time_to_locked_us`, `band`, `trim`, `kcal`, `kvco_mhz_per_v`, `gain_ratio` |
| `step --params F --out CSV [--vctrl V \| --preset low\|mid\|high] [--early S] [--single-from S] [--step-at S] [--step-ratio R] [--end S] [--band B] [--trim T] [--tuning CSV] [--cvar F]` | `band`, `trim`, `kvco_mhz_per_v`, `c_vctrl_pf`, `start_vctrl_v`, `start_error_ps`, `mean_ps`, `wander_ps`, `step_residual_ps` |
| `jitter --params F --sources CSV --out CSV [--slow-gain K]` | `jitter_ps`, `jitter_<source>_ps`, `jitter_r1_ps` |
| `drift --params F --params-end F` | for `a` and `b`: `_band`, `_trim`, `_vctrl_v`, `_vslow_v`; for `a_to_b_` and `b_to_a_`: `vctrl_v`, `vslow_v`, `slow_rail`, `in_range`, `kvco_mhz_per_v`, `bw_mhz`, `peaking_db`; `drift_bw_mhz_min`, `drift_bw_mhz_max`, `drift_peaking_db`, `drift_rails` (the vslow, rail and range figures only with those keys) |
| `bench --params F [--runs N]` | `cpu_ms_per_us`, `events_per_us` |
| `reference` | the 37 kHz loop's figures above |

A failure prints no figure and exits with status 2. `make test-model` runs the tests, and `make model-bench` the CPU benchmark, which needs a `make loop` run for the settling run's CPU and its parameters.

## Linking the model

A chip team's testbench runs the model through `samdip::Synthesizer` (`model/synthesizer.hpp`). It holds the Verilated `samdip_ctrl` and the exact engine around it, as the logic bench does, and leaves the IP's inputs to the testbench: the reference pin, the register port and `rst_n`. It reads back the clocks, vctrl and the logic's pins and registers. `start` powers up at time 0 as `samdip-model startup` does, with the logic reset and released, CTRL at 0, vctrl at the mid preset and C1 at 0 V. The logic then waits in OFF until the testbench writes CTRL.enable.

```
make install PREFIX=/opt/samdip
g++ -std=c++17 tb.cpp $(PKG_CONFIG_PATH=/opt/samdip/lib/pkgconfig pkg-config --cflags --libs samdip-model) -o tb
```

`make install` copies three things under PREFIX:

- `lib/libsamdip_model.a`, one archive with the model, the Verilated logic and the Verilator runtime;
- `include/samdip/` with `synthesizer.hpp`, `logic.hpp` and `model.hpp`, none of which includes a Verilator header;
- `lib/pkgconfig/samdip-model.pc`, whose version is the commit that built it.

PREFIX is taken from the make command line only, so a PREFIX left in the environment cannot send the files out of the tree, and without it they go to `build/install`. DESTDIR stages the files under another root, and the pc file still names PREFIX. Only the static archive is installed, so every link is a static one and `-pthread` stands in `Libs` rather than `Libs.private`. Note that the archive carries the runtime of the Verilator that built it (5.046 here). A testbench that Verilates its own RTL must build it with the same Verilator, or the two runtimes clash at link time.

| Call | Does |
|---|---|
| `load(path)` | reads a corner's parameter file, which must give the band table and `cvar_f`, and ends a run in progress |
| `start(reference)` | powers up with the edges of a `samdip::Reference` (period, duty, period step, phase step, stops) |
| `start()` | powers up with no reference edge until the testbench gives one |
| `reference_edge(time, rising)` | gives the next reference edge |
| `advance(to)`, `time()` | runs the loop to an absolute time in s, and reads the time |
| `write(address, data)` | queues a register write, taken on a reference rising edge of its own, in order |
| `read(address)` | reads `reg_rdata` at once, without a clock |
| `pending_writes()`, `last_write_time()` | writes still queued, and the edge that took the last one |
| `hold_reset(held)` | holds `rst_n` low, released on the second `clk` edge after |
| `phase_i()`, `phase_q()` | phase of `clk_i` and `clk_q`, in cycles since time 0 |
| `vctrl()`, `vslow()`, `phase_error()` | control voltage, the slow path's voltage, and `fbclk` less the reference at the last rising comparison |
| `state()`, `locked()`, `lol()`, `cal_fail()`, `window()` | STATUS.state and the logic's pins |
| `outputs()` | the logic's other pins (`pd`, `fast`, band, trim, `dual`, `pump_en`, `preset`, `plev`) |
| `transitions()` | every change of STATUS.state since the start, with the reference edge that showed it |

`phase_i` is the oscillator's phase over 2 and `phase_q` lies a quarter cycle behind it. The model's quadrature is exact by construction, and the buffers' delays are not in it, so the quadrature error comes from the divq bench alone. A clock edge lies where the phase crosses a whole or half cycle, and the testbench can find it by advancing in short steps, since the frequency moves smoothly between the loop's events.

The register port refuses an address outside 0 to 15 and data outside 0 to 255, the widths of `reg_addr` and `reg_wdata`. A value within them goes to the logic, which refuses a band or trim above 15, CTRL.mode 3 and LOCKCFG 0 on its own and sets STATUS.refused (samdip_ctrl registers, Register map). Because the port is clocked by the reference, a write waits in the queue while the reference is stopped.

### Reference edges from the testbench

The engine takes the reference's edges from a list in time order, so edges given one at a time fit it. With `start()` the pin starts low, and each edge must be of the other level, later than the one before and not before `time()`. The testbench must give an edge before it advances past its time. Over a span without edges the pin holds its level, which the logic sees as a stopped reference. Edges already passed are dropped from the list, so a long run keeps little memory. A generated reference keeps every edge from time 0, 48 bytes a reference period before the list's spare capacity, so a run of many milliseconds should give its edges. A 10 ms cold start at tt held 120 MB with the generated reference and 5 MB with given edges, and took about 4 s of CPU either way (a scratch program on the library as committed at 1f7c48c, not kept, one run each on an 8-core AMD EPYC host with other work beside it, model).

### Refused calls

A refused call throws `samdip::ModelError` and leaves the object as it was. The message names the call, or the file, line and key.

- A missing or unreadable file, a line without `=`, an unknown or repeated key, a value that is not a number, a missing key, and a value out of the ranges under Parameters. A refused file leaves the loaded parameters and the run as they were.
- A call before `load` or before `start`, an advance backwards or to a time that is not a number, an edge out of order, and an edge given to a run with a generated reference.
- A register address or data outside the port's widths.

### Example

`examples/startup.cpp` is a plain program built against an install. It loads a parameter file, starts with a 100 MHz reference at 50% duty, writes CTRL.enable, runs the cold start to TRACK, runs 1 µs more, and prints the time to `locked`, the band, trim and KCAL, vctrl, the frequency of `clk_i` over that microsecond, and the I/Q spacing. `make test-library`, which `make test` runs, installs into `build/library/prefix`, builds the example there by pkg-config alone from a copy in the run folder, so that only the installed headers can be found, and runs it on `tt.params`. The band, trim and KCAL must equal those of `samdip-model startup` on the same file, and the time to `locked` must lie within 50 ns of it. Both take the enable on the reference edge before BIAS, and they agree to the cycle at tt. `clk_i` must run at 1600 MHz within 0.01 MHz, and the spacing must be 90°. The target also stages an install under DESTDIR and checks where its files land.

From `make test-library` at 80f4233 (model, `tt.params`):

```
time_to_locked_us = 192.25
band = 6
trim = 6
kcal = 124
vctrl_v = 0.6950
clk_i_mhz = 1600.0001
iq_spacing_deg = 90.000
iq_spacing_ps = 156.250
locked = 1
```

`make test-model` also runs `build/bin/test-synthesizer`. It checks the phases against the free-running oscillator in OFF, the cold start against `run_startup`, the register queue, a reference stop in TRACK, a start-up on given edges at 45% duty against the generated reference, and each refused call and file above.
