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

Every block is a hand-written SPICE subcircuit in `analog/`, sized on the kit's devices with the reason for each size beside the device. `analog/samdip_top.spice` wires them together with estimated wire loads. The benches load `clk_i` and `clk_q` each with a `sky130_fd_sc_hd__clkinv_4` and 20 fF, which stand for the PHY's first clock buffer.

## Results

All figures are from the schematic (no block is drawn yet). Each comes from a `signoff` bench at the named corner in a clean-clone run of `.ci/run`, unless the text below the table says otherwise, and the mismatch figures from 20 fixed-seed samples at tt. The nominal quadrature figures come from `signoff sim` runs of the divq bench, because sign-off runs that row on the mismatch samples only.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band frequency (osc_low) | ≤ 3.12 GHz | 2.891 | 2.798 | 2.994 | vco bench |
| Highest band frequency (osc_high) | ≥ 3.28 GHz | 3.486 | 3.386 | 3.570 | vco bench |
| Least band overlap (band_overlap) | ≥ 30% of a step | 189 | 81 | 258 | vco bench |
| Static phase error (static_phase) | ≤ 50 ps | 6.6 | 13.0 | 4.5 | pump bench |
| Static phase error, worst of 20 samples | ≤ 50 ps | 27.9 | | | pump bench, mismatch run |
| Reference spur (spur) | ≤ −40 dBc | −79.3 | −82.3 | −77.5 | pump bench, Kvco 150 MHz/V |
| Quadrature error, worst of 20 samples | ≤ 5 ps | 3.98 | | | divq bench, mismatch run |
| Quadrature error, nominal | | 0.23 | 0.16 | 0.22 | divq bench |
| Falling edge of `fbclk` off centre | ≤ 15 ps | 1.9 | 1.2 | 5.3 | div16 bench |
| Closed loop locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench, settling run and ten-cycle run |
| Locked phase error, mean | ≤ 100 ps | 2.7 | 1.6 | 4.2 | loop bench, settling run, 1.8 to 2.0 µs |
| Locked phase error, wander about the mean | ≤ 10 ps | 0.8 | 0.8 | 0.5 | loop bench, settling run, 1.8 to 2.0 µs |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | loop bench, ten-cycle run |
| Error pulled by the loop in ten cycles, from 200 ps | ≥ 40 ps | 68 | 104 | 65 | loop bench, ten-cycle run |
| Power (power) | ≤ 36 mW | 23.5 | | | loop bench, ten-cycle run |

The loop figures come from the loop bench at each corner (schematic), in `signoff sim` runs and again in a clean-clone run of `.ci/run`, and are described with their CPU times in `doc/loop_cpu.md`. The whole transistor deck takes over 30 minutes a corner (29.5 to 33 minutes on one host and some hours on a slower one), so sign-off judges lock on the two runs that the specification allows in its place. In the settling run the detector, pump, filter and bias are transistors and the oscillator with both dividers is a phase integrator fitted to the oscillator's own runs at that corner. It starts with the reference 1 ns early, switches to tracking at 1.5 µs and takes a 0.2% period step at 2.0 µs. In the ten-cycle run every block is transistors. It starts near lock, with the reference 200 ps early, and must count 32 oscillator cycles in every feedback cycle and pull the error toward zero. `locked` needs both. Before each run the bench sets the pump trim from the oscillator's gain between the low and high presets, and starts ACQ from the preset level nearest 3.2 GHz, as the start-up sequence will.

The model, the logic and the drawn divider come later, and the rows that wait for them are listed in `signoff/pending`, each with its reason. Jitter and phase noise will be estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

![Tuning curves of the 16 bands at tt](doc/img/tuning_tt.png)

![Lock transient at tt, settling run of the loop bench](doc/img/lock_tt.png)

## Use

The project needs the machine's sign-off command, `signoff`, together with ngspice, g++ and make, the SKY130 kit under `$PDK_ROOT`, and Debian's `python3-matplotlib` for the plots. The plots are drawn by `/usr/bin/python3`, since the `python3` first on PATH may be another interpreter, and no target installs anything. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | builds the measurement tool, runs the loop bench at tt as sign-off runs it and shows the bench's log as it goes (about 28 minutes on one thread of an AMD EPYC host), prints the bench's rows and draws `build/loop_tt/lock_tt.png` from the settling run |
| `make test` | builds and runs the tests of the measurement code and of the loop bench's own measurements; `.ci/run` calls it before `signoff run` |
| `make plots` | reruns the vco bench and the loop bench at tt under `build/plots/` and redraws `doc/img/tuning_tt.png` and `doc/img/lock_tt.png` from them |
| `make loop-whole` | runs the whole transistor deck at tt for 3.5 µs (over 30 minutes) and draws its lock plot under `build/loop_tt_whole/` |

`make loop` exits 0 whenever the bench ran to its end, even though `signoff sim` then reports `model_agreement` as not measured until the loop model exists. It fails when the bench stopped or printed no lock figure, and when matplotlib is missing. `.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `samdip_top` |
| `benches/` | the sign-off benches (`vco`, `pump`, `divq`, `div16`, `loop`) and their decks |
| `bench/` | the behavioural loop, with stand-ins on the blocks' port lists, not product |
| `measure/` | C++17 measurement code behind `samdip-measure`, with its tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | gm/ID sweeps (`make gmid`) and plot generators |
| `doc/` | design review, design notes, recorded runs and plots |
| `tests/` | test inputs we wrote (`cases/`) and planted faults (`faults/`) |
