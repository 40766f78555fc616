# Loop bench on the CI critical path

## Failure

A clean-clone CI run took 67 minutes against an aim of about 30. The spec check took 51 of them, and its longest path was the loop bench, at about 28 minutes a corner alone and about 40 under CI load.

## Cause

The bench ran its simulations one after another, although most of them do not depend on each other. The band search ran all 16 bands in one deck, the five tuning levels in another and the two varactor runs in turn. The ten-cycle run waited for the settling run, because it started from the settling run's mean vctrl over 1.8 to 2.0 us.

## Fix

- The band search runs as four decks of four bands, the tuning runs as five decks of one level, and the varactor runs as two decks, all side by side. Each deck is the same as before, so the measured frequencies and `cvar_pf` are unchanged.
- The ten-cycle run (pre-run and run) starts beside the settling run. C1's zero node starts at the control voltage where the tuning curve gives 3.2 GHz, which the varactor runs already use, and vctrl starts lower by the varactors' lift from the lift run (see the note on the lift). The settling run's fitted oscillator is that same curve, so its settled vctrl comes within a millivolt of it. The bench prints both, `check_start_vctrl_v` and `settled_vctrl_v`.
- Every deck runs in the background and is waited on by its process id. A failed deck stops the bench, and the bench stops every deck still running, including those of the ten-cycle run, which goes in a subshell of its own.

At its peak, during the tuning runs, the bench runs six ngspice processes a corner, its five tuning decks and one of the characterisation.

## Result

Schematic, `signoff sim signoff/samdip.toml loop --corner C`, three corners side by side, against the same bench before the change, also three corners side by side on the same host. Both ran beside other work on the 8 cores.

| Corner | Before (min) | After (min) | check_start_vctrl_v | settled_vctrl_v |
|---|---|---|---|---|
| tt | 30.9 | 27.8 | 0.82782 | 0.82715 |
| ss_hot | 31.2 | 27.2 | 0.66434 | 0.66388 |
| ff_cold | 32.7 | 29.2 | 0.87545 | 0.87492 |

Every figure of the oscillator runs, the settling run and the model comparison came out the same, and `bands.csv` and `tuning.csv` are identical. The ten-cycle run starts 0.5 to 0.7 mV higher than before, which makes its oscillator faster by Kvco times that step. The open-loop drift moved by the expected amount, from -1.75 to -2.22 ps a cycle at tt, from -1.79 to -2.02 at ss_hot and from -0.81 to -1.10 at ff_cold, and the pulled figures moved by under 1.5 ps.

At tt the pre-run's feedback edges fell half a feedback period later than before, because the dividers have no reset and their operating point follows the starting voltages. The first compared edge moved from 187.3 to 192.3 ns, so `samdip-measure count` saw 10 whole feedback periods before the end at 300 ns, in place of 11. All ten still held 32 oscillator cycles, and the correction was judged over the same ten reference cycles.

Alone at tt, the bench took 13.9 minutes against 27.9 before. With three corners side by side, the band search and the tuning runs put 15 to 18 ngspice processes of this bench on the 8 cores, and they took longer than the single decks had (6.6 against 4.5 minutes for the band search at tt). Most of the saving comes from the ten-cycle run going beside the settling run.
