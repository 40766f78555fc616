# Falling-edge offset depends on ngspice's compatibility mode

## What we saw

At ff_cold the same divider gave a falling-edge offset of -14.5 ps in one run and -5.2 ps in another. In the first run the rising edge of `out` came 11 ps later after the fourth stage's clock edge than the falling edge did, while the clock edges into that stage were evenly spaced within 0.1 ps.

## Cause

The first run used ngspice without the sign-off start-up file, and the second used it. Splitting the start-up settings showed that `set ngbehavior=hsa` accounts for the difference. Without it, a smaller step limit and Gear integration gave the same late rising edge, so it is not a time-step effect. DC currents and gate capacitances of single `nf` = 1 devices agree in both modes, so the difference lies in the transient behaviour of the kit models.

## What we do

- Every deck of ours runs with the sign-off settings (`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`). The bias start-up deck and the gm/ID sweep write this start-up file themselves when `SPICE_USERINIT_DIR` is not set. Sign-off sets it for its own benches.
- An edge-timing figure taken without these settings is not comparable with a sign-off figure.
