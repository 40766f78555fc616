# Pre-run and loop run starting apart

The loop bench places the reference from a 150 ns pre-run. The loop run repeats that stretch, because its first reference edge comes at 160 ns and its controls move only at the release, so the feedback edges of both runs should fall at the same times.

## Failure

In one swap run (transistor filter, behavioural pump) the first compared edge came 3.67 ns late in place of 1 ns early. The feedback edges of the loop run sat 4.67 ns from those of the pre-run from the very first one. Even the operating point differed, with `fbclk` high in the pre-run and low in the loop run.

## Cause

The dividers have no reset, so the operating point picks one of several states, and any change to the netlist can move it. The swap script included the block files in `analog/` by path, and two of them were edited between the pre-run and the loop run. Rerun on one set of files, the two decks gave the same operating point.

## Fix

- `bench/loop_behavioural.sh` copies the block files into its run folder before it starts, as sign-off does with its netlist.
- `benches/loop.sh` copies the top netlist into the run folder and includes the copy.
- The bench prints `start_error_ps`, the phase error at the first compared edge, so a split shows as a start far from 1000 ps.
