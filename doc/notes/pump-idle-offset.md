# Idle buffer offset

The idle buffer holds `idle` at vctrl so that the cascode drains do not move when a switch changes sides. Whatever offset it leaves is charge shared into vctrl at every switching, and so static phase.

## Failure

In the nominal pump bench at ss_hot (96e7053, band 3, trim 10, schematic) the static offset grew from −10.1 ps at 0.5 V to 31.5 ps at 1.2 V, and the first 20-sample run there gave a worst sample of 61.1 ps against the 50 ps of `static_phase_mismatch` (see the mismatch runs at every corner). With the buffer replaced by an ideal follower, the bench's zero-charge deck at the same band and trim gave +4.0 ps at 0.5 V and 19.9 ps at 1.2 V.

A scratch deck, not kept in the project, held vctrl with the pump idle (the pump and `samdip_bias` from a power-up transient, nominal, schematic, 96e7053) and read `idle`:

| Corner | idle − vctrl at 0.5 / 0.85 / 1.2 V |
|---|---|
| tt | +16.6 / +0.5 / −9.9 mV |
| ss_hot | +19.1 / −0.4 / −12.0 mV |
| ff_cold | +15.8 / +0.8 / −9.4 mV |

Over 16 mismatch draws at ss_hot the offset at 0.85 V spread with a sigma of 3.8 mV. Against the ideal follower, each mV of offset moves the static phase by 0.7 to 1 ps at ss_hot.

## Cause

Each follower is a five-transistor amplifier in unity gain. Its output device sees `idle` across it while its twin sees the diode voltage of the load, and the same holds between the two input devices, one of which has its drain on `idle`. At L = 0.5 for the pairs and L = 1 for the loads, the current difference from those drain voltages divided by the pair's gm gave the offset, which runs nearly straight with vctrl (about −40 mV/V), and the short pairs matched poorly.

## Fix

The pairs are now three times as wide and long (NMOS W = 24, L = 1.5, PMOS W = 48, L = 1.5) and the loads twice (PMOS W = 16, L = 2, NMOS W = 8, L = 2). The tails and their currents are unchanged.

Each pair's width grows with its length, so its gate voltage stays where it was, and likewise for the loads. From the scratch deck:

| Sizing | idle − vctrl at 0.5 / 0.85 / 1.2 V, ss_hot | Sigma over 16 draws, ss_hot | Load on vctrl, tt |
|---|---|---|---|
| Before | +19.1 / −0.4 / −12.0 mV | 3.8 mV at 0.85 V | 21 fF |
| Loads only at L = 2 | +14.9 / −1.4 / −11.8 mV | | |
| Pairs only at L = 1 | +10.0 / +0.2 / −7.3 mV | | |
| Pairs L = 1, loads L = 2 | +7.6 / −0.4 / −6.7 mV | 2.2 mV at 0.6 V | 37 fF |
| Pairs L = 1.5, loads L = 2 (kept) | +6.2 / −0.3 / −5.8 mV | 1.7 mV at 0.85 V | 65 fF |
| Pairs L = 2, loads L = 2 | +5.5 / −0.2 / −5.3 mV | 1.6 mV at 0.6 V | 101 fF |
| Pairs L = 1.5, loads L = 4 | +5.3 / −0.4 / −5.4 mV | 1.5 mV at 0.85 V | 65 fF |

The load on vctrl is the charge that a 10 mV step of the held vctrl draws over 50 ns, over the step, so it includes the switches' junctions. The pairs' gates are bootstrapped by their tails, so the kept sizing adds 44 fF, 6% of C2 at tt. Loads at L = 4 gained 0.5 mV for a diode node four times as large, and pairs at L = 2 gained less than 1 mV for another 40 fF, so we stopped at L = 1.5 and L = 2. At tt and ff_cold the kept sizing gives +5.8 / +0.3 / −4.1 mV and +6.0 / +0.4 / −4.2 mV.

In the nominal pump bench at ss_hot (94843a1) the offsets at 0.5, 0.85 and 1.2 V moved from −10.1, 14.1 and 31.5 ps to −2.0, 13.9 and 26.1 ps.

## What is left

- The rest of the slope comes with the switching. At 1.2 V and ss_hot the DN cascode node sits 0.38 V below `idle` while the NMOS switch carries Ip, and at 0.5 V the UP node 0.47 V above it. Low-threshold NMOS switches moved the offset at 0.5 V from −2.0 to +1.1 ps but at 1.2 V from 26.3 to 26.9 ps, so we kept the switches.
- An ideal follower still leaves about 6 ps at each end, so a buffer with yet less offset (cascoded loads, say) would bring the ss_hot nominal to about 20 ps at 1.2 V.
- The random part is mostly the detector's (see the note on static phase mismatch at ss_hot).
