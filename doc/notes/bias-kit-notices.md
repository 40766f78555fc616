# Kit notices from the bias resistor failed the benches' fault scans

## What we saw

With R1 of `res_generic_nd`, the oscillator bench at tt stopped with "ngspice reported a fault in bands.cir", although every analysis in the log had completed and printed its figures.

## Cause

The oscillator, divider and pump benches read each ngspice log for faults, since ngspice can exit 0 after a failed analysis. The kit's `res_generic_nd` holds two junction diodes whose model prints "IKR too small - model effect disabled!" when the deck loads, and the scans' "too small" is there for "Timestep too small". Its resistor card `rndiff` also carries `tref`, which ngspice reports as "unrecognized parameter (tref) - ignored", and the pump bench's scan matches "ignored". Neither is a fault. ngspice refers the tempco to its own tnom of 27 °C in place of 30 °C, which moves R1 by 0.4%.

## Fix

The scans in `benches/vco.sh`, `benches/divq.sh`, `benches/div16.sh` (the IKR notice) and `benches/pump.sh` (the `tref` notice) drop lines with exactly that text before they match. Every other line is scanned as before, so a timestep failure or an ignored parameter of our own still stops the bench.
