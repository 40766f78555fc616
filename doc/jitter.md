# Jitter sources

The `jitter` bench (`benches/jitter.sh`) makes the noise sources that the loop model shapes and integrates into the jitter row. Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so each source is built from a simulated sensitivity and from `.noise` of the device models at a frozen operating point. A transient without noise sources shows no random jitter, and none is quoted from one. The reference is taken as ideal.

The bench writes `jitter_sources.csv` in its run folder, 38 offsets from 10 kHz to 50.1 MHz (ten a decade) for each source.

| Column | Meaning |
|---|---|
| `offset_hz` | offset from the carrier |
| `source` | `core`, `tail`, `pump`, `feedback_buffer`, `divider`, `output_buffer` |
| `kind` | `oscillator_phase`, `pump_current`, `feedback_timing` or `output_timing` |
| `value` | one-sided density, in the unit of its kind |

| Kind | Unit | Where it enters |
|---|---|---|
| `oscillator_phase` | rad²/Hz | phase of the free-running 3.2 GHz oscillator |
| `pump_current` | A²/Hz | current into vctrl, averaged over the 10 ns reference cycle |
| `feedback_timing` | s²/Hz | timing of the divided feedback edge at the detector, from the fbclk buffer and the divide-by-16 |
| `output_timing` | s²/Hz | timing of the clk_i edge, added after the loop |

## Oscillator core

We measure the impulse sensitivity function (ISF) of `samdip_vco` in the band nearest 3.2 GHz at vctrl 0.85 V, with the quadrature divider, its four buffers and their loads on the tank. Two transients at 200 steps a cycle run from the same start. The second carries 32 differential charge kicks of 20 fC (4 ps trapezoids with 1 ps edges, about 1% of the tank's charge swing), 2.5 ns apart and each 1/32 of a cycle later in the cycle than the one before. `samdip-measure isf` pairs the zero crossings of the two runs and takes each kick's phase shift as the change in mean lead between the settled windows (1 ns) before it and before the next kick. A kicked run ahead of the free run is a positive shift. The voltage step across each kick, read against the free run moved by the lead already gained, gives the tank's differential capacitance, and with the differential peak it gives q_max, which normalises the ISF.

The device noise comes from `.noise` at 16 points of one cycle of the free run, with outp, outn and the tail node held at that instant's voltages. Three short-circuit currents are read at each point.

- Half the difference of the outp and outn currents, at the carrier. This is the white part, and with the coil in place it carries the coil's loss as seen at the carrier.
- The outp current alone and the outn current alone over the offsets, with the coil's resistor opened, since at low frequency the coil shorts the held sides. Each side's value at the carrier is its floor, and what lies above the floor is its flicker.

The phase noise then follows the usual ISF treatment, with h the measured shift per coulomb of differential charge.

S_phi(f) = [ mean(h² S_white) + mean(h/2 · √F_outp)² + mean(h/2 · √F_outn)² ] / (2πf)²

A current into one side alone is half differential, hence h/2. Each side's flicker is treated as one source whose size follows the bias point, which is pessimistic where uncorrelated devices on the same side differ in phase. The tail node is held, so the tail device's noise stays out of the core and enters through the pushing figure below.

## Tail and bias

This section describes `samdip_vco` as it stands, with no filter on the tail mirror gate. It will be rerun once the filter is in. We hold outp and outn at 0 V, so the pairs are off and the whole tail current flows into a source that holds the tail node at its mean from the oscillating run. `.noise` of that current covers the bias generator, the mirror diode and the tail device. The frequency pushing comes from three transients with −1, 0 and +1 µA added to `ib_vco`, against the change in the oscillator's supply current. The tail's phase noise is then

S_phi(f) = (Δf/ΔI)² · S_itail(f) / f².

The pushing is taken at DC and applied up to 50 MHz. Tail noise near twice the carrier, which enters through the pairs, is in neither the core nor this source.

## Pump and detector

The reset pulse comes from a short run of `samdip_pfd` in tracking (`dual` low) with reference and feedback edges together, loaded by the pump. The overlap is the shorter of the mean UP and DN pulse widths, read by `samdip-measure pulse`. `.noise` of the pump's short-circuit output current at vctrl 0.85 V and trim 8 is taken with UP and DN both on and with both idle. `pump_current` is the on-time fraction, the overlap over 10 ns, times the first, plus the rest of the cycle times the second.

## Dividers and buffers

Each stage is held at its switching point and its output noise is referred to its input slope.

- `samdip_c2c` (output buffer on I, feedback buffer on I). The inputs are held at the divider's output common mode. The buffer couples through capacitors and biases its first inverter near its trip point, so that inverter's output is the switching node. Its `.noise` is divided by the gain from the input pair to that node at the buffer's clock (1.6 GHz, from `.ac`) times the slope of the divider's differential output at its crossing, taken from the ISF run.
- `samdip_div16`. The divider runs at 1.6 GHz from a CMOS source, and the slope of its last flop's output `q` at mid-rail is read. The output driver's input is then held where `out` sits at mid-rail, and the noise at `out` is divided by the driver's DC gain times that slope. The three TSPC stages and the flop itself are not covered.

Below half the edge rate (edges at 100 MHz for the divided feedback and at 1.6 GHz for clk_i) the timing density is used as it stands. Noise above it folds into a white floor spread over that band.

## Results

Schematic, all blocks, from `bash benches/jitter.sh` run from the project root with sign-off's own header for the corner and the eight leaf cells as the netlist (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`, `SIGNOFF_CORNER` set as sign-off sets them). Estimates, before the tail mirror's filter.

| Figure | tt | ss_hot |
|---|---|---|
| band nearest 3.2 GHz at vctrl 0.85 V, frequency at 200 steps a cycle | 6, 3.2083 GHz | 4, 3.1927 GHz |
| kicks | 32 | 32 |
| `isf_rms`, `isf_dc` | 0.836, −0.039 | 0.839, −0.028 |
| tank differential capacitance, q_max | 1.55 pF, 2.07 pC | 1.57 pF, 2.16 pC |
| `pn_1mhz_dbc_core` | −119.7 dBc/Hz | −119.3 dBc/Hz |
| pushing by tail current | −33.3 kHz/µA | −35.0 kHz/µA |
| tail current noise at 1 MHz | 3.84 nA/√Hz | 4.10 nA/√Hz |
| `pn_1mhz_dbc_tail` | −80.9 dBc/Hz | −79.9 dBc/Hz |
| `reset_ps` (tracking, zero offset, into the pump) | 241.1 | 312.9 |
| pump current noise at 1 MHz, cycle average | 2.57 pA/√Hz | 2.96 pA/√Hz |
| feedback buffer, divider, output buffer at 1 MHz | 8.5, 1.5, 2.7 × 10⁻³⁵ s²/Hz | 30, 2.3, 10 × 10⁻³⁵ s²/Hz |
| output buffer timing, 10 kHz to 50 MHz, unshaped | 35 fs rms | 57 fs rms |
| CPU time of the bench | 523 s | 536 s |

The ISF at tt is close to a cosine of the tank phase with its peak about 0.7 rad before the rising zero crossing. Its rms lies above the 0.71 of an ideal sinusoidal tank, which we have not traced further. The kicks' voltage steps vary by about ±9% over the cycle with the varactors, and q_max uses their mean. The capacitance the steps give is within 6% of the 1.64 pF that resonates the 1.5 nH coil at 3.21 GHz.

The tail is the largest source by far. Its −81 dBc/Hz at 1 MHz lies 39 dB above the core, and the pushing agrees with the design review's 31 kHz/µA. This is the fault of the unfiltered mirror gate, and the bench will show the filter's effect once it is in.

The buffers' timing noise is larger at ss_hot because the divider's common mode sits 0.17 V lower there and the buffer's gain at the clock falls from 5.9 to 3.5.

## Limits of the estimate

- The core's flicker treatment lumps each side's devices, as noted above.
- The kicks are not quite small. A copy of the tt ISF deck with 10 fC kicks, run by hand with ngspice, gave `isf_rms` 0.837 and `isf_dc` −0.022, against 0.836 and −0.039 at 20 fC, and the shifts differ smoothly over the cycle by up to 4% of the peak, a second-order effect of the kick. The core's phase noise moved by at most 0.2 dB between the two (10 kHz to 10 MHz), since the flicker term follows the ISF weighted by each bias point's noise rather than its mean alone. `isf_dc` itself is known only to within about 0.03.
- The pushing figure is a DC sensitivity, and the tail noise is taken at the tail's mean drain voltage.
- The buffers' and divider's timing noise is a small-signal figure at a frozen switching point, and the TSPC stages of the divide-by-16 and the quadrature divider are left out.
- The bench's CPU time is set by the two ISF transients, about 55,000 time points each.
