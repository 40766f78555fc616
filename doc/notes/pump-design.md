# Charge pump and loop filter

## Pump

The pump steers two cascoded current sources. UP sources Ip into vctrl and DN sinks it. While a side is idle its current goes to the node `idle`, which a unity-gain buffer holds at vctrl, so the cascode drains do not move when a switch changes sides.

Ip is a V/R current. A fraction of VDD from a resistor ladder is forced across a reference resistor of R1's type (`res_xhigh_po`, 4 um wide like R1) by a PMOS-input amplifier and the PMOS `XMref`. Ip therefore scales as VDD/R, which is what the K calibration expects. The 4-bit trim is geometric:

- trim1..0 select one of four ladder taps, each 1.064 times the one below (the amplifier's offset brings the current step to 1.065).
- trim3..2 select the tap of the reference resistor that the amplifier senses, each 1.065^4 in resistance.
- The reference branch carries 10 uA at trim 8. `XMup` copies it ten times for UP. `XMn` copies it 2.5 times into the NMOS diode, and `XMdn` copies that four times for DN.

UP and DN differ by the PMOS pair `XMup`/`XMn` and the NMOS pair `XMnr`/`XMdn`. These are sized for about 0.2% and 0.4% sigma each at gm/Id near 9, which leaves about 0.6% for the pump's random mismatch. Cascode gates come from weak diodes that leave about 0.3 V across the sources.

The switches (8 um each, PMOS and NMOS, equal overlap so the gate kicks cancel) are driven through one local inverter per detector output. The detector then sees about 6 fF a pin and the switches see sharp edges.

The idle buffer is two five-transistor followers sharing the output, an NMOS pair for vctrl above about 0.7 V and a PMOS pair below about 0.9 V, each with a 40 uA tail. A 2 pF MIM capacitor on `idle` carries the single-sided pulses of acquisition. In lock both sides switch together and the buffer supplies almost nothing.

| Port | Use |
|---|---|
| up, upb, dn, dnb | detector outputs, one inverter each |
| trim3..0 | geometric trim, 8 = 100 uA at tt |
| ib | 20 uA sourced by samdip_bias into `XMib` |
| pd | 1 opens the ladder, lifts the PMOS gates, grounds the NMOS gates and opens the amplifier's footer |
| vctrl | pump output |

The pump draws 0.26 mA at trim 8 and 0.33 mA at trim 15 (tt, operating point with vctrl held at 0.85 V, including the 20 uA into `ib`). In power-down only the 20 uA from `ib` remains, and that stops with samdip_bias.

## Filter

R1 is 22.0k of `res_xhigh_po`, 4 um by 43.3 um. C1 is four 66 um MIM plates (35.0 pF) and C2 one 18.56 um plate (0.70 pF). The preset ladder is `res_high_po`, whose kit model is linear, and draws 50 uA at 1.8 V. A tree of transmission gates picks the level, and two switches tie both vctrl and the R1-C1 node to it, so C1 charges from the ladder's 9k directly rather than through R1 as well.

| plev1..0 | Level |
|---|---|
| 00 | mid, 0.47 VDD |
| 01 | low, 0.39 VDD |
| 10 | high, 0.56 VDD |
| 11 | high |

Measured on the filter alone (operating point and transient, schematic):

| Corner | low / mid / high of VDD | Ladder current | Preset time constant | Leakage at vctrl, preset 0 |
|---|---|---|---|---|
| tt | 0.3900 / 0.4700 / 0.5600 | 50 uA | 0.37 us | 2 pA |
| ss_hot | 0.3902 / 0.4699 / 0.5596 | 40 uA | 0.31 us | 11 pA |
| ff_cold | 0.3897 / 0.4700 / 0.5603 | 63 uA | 0.28 us | 2 pA |

A 0.4 V preset step settles to 1 mV in 2.4 us at tt. KCAL should let about 1 us pass after each level change, or accept an error of roughly tau over the count window (0.9% of the count difference for 4096 cycles).

## Trim

Pump current with vctrl held at 0.85 V, operating point of the pump alone with an ideal 20 uA into `ib`:

| Corner | trim 0 | trim 8 | trim 15 | Steps |
|---|---|---|---|---|
| tt | 60.5 uA | 100.0 uA | 155.2 uA | 6.37% to 6.54% |
| ss_hot | 50.1 uA | 82.4 uA | 128.3 uA | 5.80% to 6.79% |
| ff_cold | 74.5 uA | 123.3 uA | 190.4 uA | 6.31% to 6.60% |

The trim follows 1.065^(code - 8), so trim 15 gives 1.55 times trim 8 rather than 1.65. The ratio between corners is VDD/R, as intended.

## Bench

`benches/pump.sh` runs two decks on the same netlist order, so a mismatch sample draws the same pump in both.

- `currents.sp` holds vctrl at 0.45, 0.85 and 1.25 V and reads UP alone and UP less DN with both sides steering into vctrl. DN is UP less the difference, since opening the UP side would move the shared PMOS gate.
- `pump.sp` runs detector, pump, filter and bias from a power-up transient with the filter at 0.85 V, fits a line to the net charge per cycle at three offsets, and checks the zero on a second run, whose vctrl ripple gives the spur.

The decks start from power-up transients (`uic`) rather than operating points, for the reason in the note on false operating points.

## Results

`signoff sim signoff/samdip.toml pump --samples 0`, schematic, final cells, real detector and bias:

| Corner | Ip trim 0 / 8 / 15 | Worst UP/DN mismatch | Static phase | Spur | CPU |
|---|---|---|---|---|---|
| tt | 60.5 / 100.0 / 155.4 uA | 0.24% | 6.6 ps | -79.3 dBc | 19.5 s |
| ss_hot | 50.0 / 82.2 / 128.3 uA | 0.76% | 13.0 ps | -82.3 dBc | 20.0 s |
| ff_cold | 74.6 / 123.5 / 191.0 uA | 0.53% | 4.5 ps | -77.5 dBc | 21.4 s |

CPU is that of the two pump decks. The detector's own cases add about 35 s a run.

The mismatch run (`--samples 20` at tt, same bench) gave a static phase of 1.5 to 27.9 ps (sigma 7.0 ps), worst in sample 20, and a worst UP/DN mismatch of 0.18% to 1.63% (sigma 0.55% at 0.85 V). Ip at trim 8 spread from 97.7 to 102.1 uA and the spur stayed below -75.7 dBc.

Most of the static phase comes from the detector. With ideal UP/DN pulses in place of samdip_pfd (pump, filter and bias unchanged), the same decks give -1.1 ps nominal at tt and 0.6 and 3.9 ps for samples 20 and 7, against 6.6, 27.9 and 22.5 ps with the detector. The net charge also rises 1.12 to 1.29 times faster than Ip with the offset near zero (ss_hot to ff_cold), against 0.97 times with ideal pulses, so the detector and pump have that much more gain near lock than Ip alone.

