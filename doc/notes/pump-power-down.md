# Power-down leakage through the reference amplifier

## Failure

With pd = 1 the pump still drew 92 uA besides the 20 uA into `ib`, and the PMOS gate sat at 1.26 V instead of VDD.

## Cause

The pull-up on the PMOS gate `pgate` is also the reference amplifier's output. With the tail off and the ladder grounded, `XMa2` conducted backwards from `pgate` into the tail node, and `XMa1` passed the current on into the diode `XMa3`. The pull-up and the amplifier's load fought.

## Fix

The amplifier's NMOS load now returns to ground through a footer `XMaf`, gated by pdb. In power-down the footer opens, the path has no return, and the supply current is the 20 uA from `ib` alone (tt, ss_hot and ff_cold). The footer drops 4 mV at 10 uA in normal operation and is common to both load devices.
