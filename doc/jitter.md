# Jitter sources

The `jitter` bench (`benches/jitter.sh`) makes the noise sources that the loop model shapes and integrates into the jitter row. Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so each source is built from a simulated sensitivity and from `.noise` of the device models at a frozen operating point. A transient without noise sources shows no random jitter, and none is quoted from one. The reference is taken as ideal.

The bench writes `jitter_sources.csv` in its run folder, 38 offsets from 10 kHz to 50.1 MHz (ten a decade) for each source.

| Column | Meaning |
|---|---|
| `offset_hz` | offset from the carrier |
| `source` | `core`, `tail`, `slow`, `pump`, `feedback_buffer`, `divider`, `output_buffer` |
| `kind` | `oscillator_phase`, `slow_voltage`, `pump_current`, `feedback_timing` or `output_timing` |
| `value` | one-sided density, in the unit of its kind |

| Kind | Unit | Where it enters |
|---|---|---|
| `oscillator_phase` | rad²/Hz | phase of the free-running 3.2 GHz oscillator |
| `slow_voltage` | V²/Hz | voltage on vslow, which moves the oscillator by the slow gain Ks |
| `pump_current` | A²/Hz | current into vctrl, averaged over the 10 ns reference cycle |
| `feedback_timing` | s²/Hz | timing of the divided feedback edge at the detector, from the fbclk buffer and the divide-by-16 |
| `output_timing` | s²/Hz | timing of the clk_i edge, added after the loop |

## In the model bench

`benches/model/characterise.sh` starts the bench through `benches/model/jitter.sh` as soon as the pump bench has ended, on that bench's `band_used` and with its tuning table, and the varactor runs, the divider bench and the far and charge decks go on beside it. The bench writes into the `jitter` folder of the model bench's run. After the characterisation, `benches/model/jitter.sh` passes the sources table to `samdip-model jitter` with the corner's parameter file. The loop model shapes each source through its own transfer in tracking (the section "Jitter estimate" of the loop model's document) and adds R1's own noise. The sources bench's `slow_gain_mhz_per_v` goes to the model as `--slow-gain`, since the model bench's parameter file has no slow path. The script prints the figures below and fails when the bench, the model or any figure fails. The jitter rows hold at tt and ss_hot, so it runs at those two corners.

| Figure | Meaning |
|---|---|
| `jitter_ps` | rms jitter of the locked output, 10 kHz to 50 MHz, the jitter rows' figure |
| `jitter_<source>_ps` | one source's share, for the seven sources above and `r1` |
| `pn_1mhz_dbc` | phase noise of the locked output at 1 MHz, all sources |
| `jitter_cpu_s` | ngspice CPU time of the sources bench |

The model writes the locked output's phase noise by source to `phase_noise.csv` in the model bench's folder, and `make phase-noise` draws it at tt with `tools/plot_phase_noise.py`.

## Oscillator core

We measure the impulse sensitivity function (ISF) of `samdip_vco` with vctrl at 0.85 V, `fast` low, and the quadrature divider, its four buffers and their loads on the tank. The band is the pump bench's `band_used`, the band that the calibration keeps and the loop locks on, and the pump bench's tuning table of that band, read at 0.85 V, sets the step of the pushing runs. vctrl is driven directly, as the vco bench drives it. Through a 1 MΩ feed and the loop filter, the varactors' rectified charge lifted vctrl by 60 mV at start-up and its slow return moved the frequency by 0.2% over the run, which left half the cycle without a kick. The bench now fails when the kicks leave a gap of more than three kick steps in the cycle.

Two transients at 200 steps a cycle run from the same start. The second carries 24 differential charge kicks of 20 fC (4 ps trapezoids with 1 ps edges, about 1% of the tank's charge swing), 2.5 ns apart and each 1/24 of a cycle later in the cycle than the one before. `samdip-measure isf` pairs the zero crossings of the two runs and takes each kick's phase shift as the change in mean lead between the settled windows (1 ns) before it and before the next kick. A kicked run ahead of the free run is a positive shift. The voltage step across each kick, read against the free run moved by the lead already gained, gives the tank's differential capacitance, and with the differential peak it gives q_max, which normalises the ISF.

The device noise comes from `.noise` at 16 points of one cycle of the free run, with outp, outn and the tail node held at that instant's voltages. Three short-circuit currents are read at each point.

- Half the difference of the outp and outn currents, at the carrier. This is the white part, and with the coil in place it carries the coil's loss as seen at the carrier.
- The outp current alone and the outn current alone over the offsets, with the coil's resistor opened, since at low frequency the coil shorts the held sides. Each side's value at the carrier is its floor, and what lies above the floor is its flicker.

The phase noise then follows the usual ISF treatment, with h the measured shift per coulomb of differential charge.

S_phi(f) = [ mean(h² S_white) + mean(h/2 · √F_outp)² + mean(h/2 · √F_outn)² ] / (2πf)²

A current into one side alone is half differential, hence h/2. Each side's flicker is treated as one source whose size follows the bias point, which is pessimistic where uncorrelated devices on the same side differ in phase. The tail node is held, so the tail device's noise stays out of the core and enters through the pushing figure below.

## Tail and bias

The tail mirror's gate sits behind its 1 MΩ, 20 pF filter with `fast` low, as in tracking. We hold outp and outn at 0 V, so the pairs are off and the whole tail current flows into a source that holds the tail node at its mean from the oscillating runs. `.noise` of that current covers the bias generator, the mirror diode, the filter and the tail device, with the filter's roll-off in place. The frequency pushing comes from two transients with −1 and +1 µA added to `ib_vco`, against the change in the oscillator's supply current. The tail's phase noise is then

S_phi(f) = (Δf/ΔI)² · S_itail(f) / f².

The pushing is taken at DC and applied up to 50 MHz. Tail noise near twice the carrier, which enters through the pairs, is in neither the core nor this source. The period for the kicks is taken midway between the two pushed runs, within 0.01% of an unpushed run.

## Slow path

`samdip_slow` drives vslow, and its own noise there (the reference taps, the degeneration resistor, the input pair and the output copies) moves the oscillator through the slow varactor cells. The loop sees it as it sees a voltage on vctrl, so it is high-passed like the oscillator's own noise. We take `.noise` of v(vslow) from 10 kHz to 50.1 MHz with vctrl held at the mid preset, 0.47 VDD, where the integrator rests in lock, and vslow held at its mid level, 0.5 VDD, through a 1 MH choke that sets the DC point and is open over the band. The load is `samdip_vco` itself with its tail off and its tank held at the free run's mean (the 16 points of the core's noise), so its slow varactor cells and their wire hang on vslow beside the 20 pF integrating capacitor, with the 20 fF top-level wire estimate. The deck takes under a second of CPU.

The slow cells are the tuning varactor's cell with the wells on vslow in place of tune. The slow gain is therefore the operating band's Kvco at vslow's mid level, read from the pump bench's tuning table as the chord over 50 mV either side, times the ratio of the cell counts (20 to 12). The bench counts both groups in the netlist and fails unless both are present and every cell is the same device. A transient pair on vslow would cost 80 to 120 s of CPU a corner, as the pushing runs do, so we checked the ratio once instead. At tt on band 6, a copy of the pushing deck at 100 steps a cycle with vctrl at 0.9 V and vslow 50 mV either side of 0.9 V gave 282.4 MHz/V, 3% under the 290.8 MHz/V that the ratio gives on the pump bench's table. vctrl's own pair in the same deck gave 174.8 MHz/V against the table's 174.5 MHz/V. We have not traced the difference, which leaves the source about 3% pessimistic at tt.


The reset pulse comes from a short run of `samdip_pfd` in tracking (`dual` low) with reference and feedback edges together, loaded by the pump. The overlap is the shorter of the mean UP and DN pulse widths of the pulse at 32 ns, read by `samdip-measure pulse`. The later pulses of a longer run agree with it to 1 fs. `.noise` of the pump's short-circuit output current at vctrl 0.85 V and trim 8 is taken with UP and DN both on and with both idle. `pump_current` is the on-time fraction, the overlap over 10 ns, times the first, plus the rest of the cycle times the second.

## Dividers and buffers

Each stage is held at its switching point and its output noise is referred to its input slope.

- `samdip_c2c` (output buffer on I, feedback buffer on I). The inputs are held at the divider's output common mode. The buffer couples through capacitors and biases its first inverter near its trip point, so that inverter's output is the switching node. Its `.noise` is divided by the gain from the input pair to that node at the buffer's clock (1.6 GHz, from `.ac`) times the slope of the divider's differential output at its crossing, taken from the ISF run.
- `samdip_div16`. The divider runs at 1.6 GHz from a CMOS source, and the slope of its last flop's output `q` at mid-rail is read. The output driver's input is then held where `out` sits at mid-rail, and the noise at `out` is divided by the driver's DC gain times that slope. The three TSPC stages and the flop itself are not covered.

Below half the edge rate (edges at 100 MHz for the divided feedback and at 1.6 GHz for clk_i) the timing density is used as it stands. Noise above it folds into a white floor spread over that band.

## Results

Schematic, all blocks. Each corner was run as the model bench will run it, `bash benches/model/jitter.sh tests/cases/model/C.params` from the project root with `SIGNOFF_DIR`, `SIGNOFF_VDD` and `SIGNOFF_CORNER` set as sign-off sets them. `SIGNOFF_HEADER` is the header from the run folder of `signoff sim signoff/samdip.toml vco --corner C`, and `SIGNOFF_NETLIST` is that folder's cells (`samdip_vco`, `samdip_divq`, `samdip_bias`) followed by `samdip_c2c`, `samdip_div16`, `samdip_pfd` and `samdip_cp`. The parameter files are the model bench's own for the corner. Every figure is an estimate.

| Figure, sources bench | tt | ss_hot |
|---|---|---|
| band nearest 3.2 GHz at vctrl 0.85 V, frequency at 200 steps a cycle | 6, 3.2077 GHz | 4, 3.1921 GHz |
| `isf_rms`, `isf_dc` (24 kicks) | 0.802, −0.027 | 0.820, −0.025 |
| tank differential capacitance, q_max | 1.53 pF, 1.97 pC | 1.57 pF, 2.09 pC |
| `pn_1mhz_dbc_core` | −119.7 dBc/Hz | −119.3 dBc/Hz |
| pushing by tail current | −36.2 kHz/µA | −37.0 kHz/µA |
| tail current noise at 1 MHz, filter in | 0.050 nA/√Hz | 0.052 nA/√Hz |
| `pn_1mhz_dbc_tail` | −117.9 dBc/Hz | −117.4 dBc/Hz |
| `reset_ps` (tracking, zero offset, into the pump) | 241.1 | 312.9 |
| pump current noise at 1 MHz, cycle average | 2.44 pA/√Hz | 2.79 pA/√Hz |
| feedback buffer, divider, output buffer at 1 MHz | 8.4, 1.1, 2.7 × 10⁻³⁵ s²/Hz | 30, 2.2, 10 × 10⁻³⁵ s²/Hz |
| CPU time of the sources bench | 503 s | 500 s |

| Figure, loop model | tt | ss_hot |
|---|---|---|
| `jitter_ps` | 0.504 | 0.443 |
| `jitter_core_ps` | 0.082 | 0.113 |
| `jitter_tail_ps` | 0.146 | 0.249 |
| `jitter_pump_ps` | 0.451 | 0.330 |
| `jitter_feedback_buffer_ps` | 0.018 | 0.026 |
| `jitter_divider_ps` | 0.007 | 0.009 |
| `jitter_output_buffer_ps` | 0.035 | 0.057 |
| `jitter_r1_ps` | 0.146 | 0.094 |
| `pn_1mhz_dbc` | −107.8 dBc/Hz | −109.3 dBc/Hz |

Both corners meet the jitter row of 1.5 ps and its 1.2 ps stretch, with about three times margin. The pump sets the jitter at both corners, through its noise in the loop band, and the tail comes next. The tail's phase noise at 1 MHz lies 37 dB below the −80.9 dBc/Hz it had at tt before the mirror's filter, and its current noise there fell from 3.84 to 0.050 nA/√Hz, most of what is left being the tail device's own. The tail stays the larger of the two oscillator sources up to a few MHz, since the bias and diode noise still passes the filter's skirt at low offsets.

The ISF's rms lies above the 0.71 of an ideal sinusoidal tank, which we have not traced further. The capacitance the kicks' steps give is within 7% of the 1.64 pF that resonates the 1.5 nH coil at 3.21 GHz.

The buffers' timing noise is larger at ss_hot because the divider's common mode sits 0.17 V lower there and the buffer's gain at the clock falls from 5.9 to 3.5.

### Slow path

The slow source was first run in the model bench at commit 8a93dd3, with `signoff sim signoff/samdip.toml model --corner tt --out build/run_tt` (schematic, with the extracted divider). Before it, the same bench at 2d7f3dc ran into `build/run_tt_before`. Both ran on band 6, and every other source is the same in the two runs to the last printed digit.

| Figure, tt | 2d7f3dc | 8a93dd3 |
|---|---|---|
| `slow_gain_mhz_per_v` (20 slow cells, 12 tuning cells) | | 290.8 |
| `slow_noise_10k_nv`, `slow_noise_1m_nv` (nV/√Hz on vslow) | | 17.86, 0.219 |
| `jitter_slow_ps` | | 0.0052 |
| `jitter_ps` | 0.55933 | 0.55936 |
| `pn_1mhz_dbc` | −106.452 | −106.452 |
| CPU time of the slow deck | | 0.3 s |

The slow path adds 5.2 fs in quadrature, about 0.01% of the jitter's power. Its noise on vslow falls as 1/f, and the loop's high-pass rises as f², so its output phase noise is flat near −140 dBc/Hz from 10 kHz to about 200 kHz and falls above. The bench has not been run at ss_hot with the slow source yet.


The bench runs inside the model bench, which faults rerun at every corner, so each step was cut to what its figures need. We checked each cut against a run without it at both corners.

| Step | Change | Effect on the figures |
|---|---|---|
| band search | none, the pump bench's band in place of a bisection of 4 to 6 transients (which had replaced 16) | see below, about 32 s saved at tt |
| pushing | the unpushed run dropped, the kick period taken midway between the pushed runs | period within 0.003%, tail bias within 0.04%, about 25 s saved |
| reset pulse | 36 ns in place of 56 ns, the pulse at 32 ns alone | `reset_ps` within 1 fs, about 5 s saved |
| ISF | 24 kicks in place of 32 | `jitter_core_ps` 0.7% lower at tt and 0.6% at ss_hot, every other figure within 0.05%, 70 to 90 s saved |

Sixteen kicks would save another 110 s but moved `jitter_core_ps` by 1.0% at tt and 1.2% at ss_hot. The two ISF transients, about 44,000 time points each, still take about 80% of the CPU time. The CPU times above were taken with other simulations sharing the machine, and the bench took 523 s at tt before the merge on a quieter one.

## Supply

The sources bench holds every supply ideal, so the figures above assume a quiet supply. The oscillator, the divider and the bias share the IP's one supply, and the tank's common mode follows it, so supply noise moves the oscillator by its supply pushing. The `vco` bench measures that pushing at the band BAND keeps and at that band's 3.2 GHz control voltage, with the three supplies 1% below and above the corner's own and vctrl and vslow held, as the loop filter and the slow integrator's capacitor hold them at these offsets (`supply_pushing_mhz_per_v`). The loop treats a supply voltage as it treats a voltage on vslow, with the pushing Kp in place of Ks:

S_phi(f) = Kp² · S_vdd(f) / f² · |1 − H(f)|²

`samdip-model jitter` takes the supply as `--supply-density` (white, V/√Hz) or `--supply-table` (`offset_hz,density_v_per_rthz`, log-log between rows, covering 10 kHz to 50 MHz), with `--pushing` in Hz/V. It prints the supply's share as `supply_jitter_ps`, beside its share in each decade alone (`supply_jitter_10k_ps` to `supply_jitter_10m_ps`, the last from 10 to 50 MHz), and the total with it as `supply_total_jitter_ps`. `jitter_ps`, the row's figure, stays the figure without the supply. `--tone-amplitude` and `--tone-offset` give a supply tone's peak timing on the clocks as `supply_tone_ps_peak`.

| Figure, tt and ss_hot | tt | ss_hot |
|---|---|---|
| operating band, vctrl | 6, 0.695 V | 6, 0.657 V |
| `supply_pushing_mhz_per_v` | −439.8 | −409.0 |
| white supply density for a 0.1 ps share | 3.9 nV/√Hz | 4.2 nV/√Hz |
| 10 mV tone at 10 MHz | 23.3 ps peak | 21.6 ps peak |

The pushing comes from the schematic `vco` bench with the extracted divider, run by `make supply-noise` at e107490, and the rest from the loop model on `tests/cases/model/C.params` with that band's tuning points from the same run. The datasheet's supply noise section gives the density for each decade and the filtering it asks for. The jitter rows hold only for a supply whose own share is at most 0.1 ps, which for white noise means below 3.9 nV/√Hz at tt, far below a PHY's supply or a typical LDO's output. The note on the oscillator's supply pushing gives the cause.

## Limits of the estimate

- The core's flicker treatment lumps each side's devices, as noted above.
- The kicks are not quite small. Before the merge, a copy of the tt ISF deck with 10 fC kicks gave `isf_rms` 0.837 and `isf_dc` −0.022, against 0.836 and −0.039 at 20 fC, and moved the core's phase noise by at most 0.2 dB from 10 kHz to 10 MHz. `isf_dc` itself is known only to within about 0.03.
- The pushing figure is a DC sensitivity, and the tail noise is taken at the tail's mean drain voltage.
- The supply pushing is a static figure from two runs 2% apart. The bias share of it (about 2%) lies behind the mirror's filter and falls above 10 kHz, and the supply's paths through the pump, the dividers and the buffers are not included.
- The ISF is measured with vctrl held, so it leaves out what the loop filter and the pump would do with a kick's charge on vctrl.
- The buffers' and divider's timing noise is a small-signal figure at a frozen switching point, and the TSPC stages of the divide-by-16 and the quadrature divider are left out.
- The slow varactor cells load vslow at the tank's mean voltage (1.12 V at tt), not over the swing. In one-off runs of the slow deck at tt, the density at 10 kHz with the tank held at 0.6 V and at 1.3 V lay 6% above and 4% below, and 13% above without the oscillator on vslow.
- The slow gain and the slow path's noise are taken with vslow at its mid level, 0.5 VDD, where the preset leaves it. In lock vslow sits where the corner's offset from 3.2 GHz puts it.
- The loop model sees the tracking loop as continuous in time and takes each source as uncorrelated with the others.

### Band of the sources

The sources used to run on their own band, the one nearest 3.2 GHz at vctrl 0.85 V. The calibration keeps the nearest band at or above 3.2 GHz at the mid preset, 0.47 VDD, and the loop locks on that band, which is lower in vctrl. The two picks differ. The model bench at a1c524d (`signoff sim signoff/samdip.toml model --corner tt`, schematic with the extracted divider) had the pump bench on band 5 and the sources' bisection on band 6 at tt, and the results above show band 4 for the sources at ss_hot, where the loop runs band 3. The sources now run on the pump bench's band at every corner, so the oscillator's ISF, device noise and pushing are those of the band the loop uses. vctrl stays at 0.85 V, where the band runs some 30 MHz above 3.2 GHz at tt. The figures in the tables above were taken on the old bands. The note on the model bench's CPU time gives the runs on the new ones.
