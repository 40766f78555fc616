# Measuring UP and DN currents

## Failure

The first current measurement drove UP alone and DN alone for 4 ns each through the detector and held vctrl with a source. It gave -1.6% of mismatch at 0.45 V where an operating point gave +0.2%, and UP still crept by 1.4% within the window. Counting the charge of two pulse widths instead gave -3.4%.

## Cause

With one side alone, the other side's idle current has only the buffer to feed it. The buffer gives at most 40 to 80 uA, so `idle` runs toward a rail at 30 mV/ns. The tail nodes of the buffer's input pairs follow, and their gate capacitance on vctrl (about 70 fF) returns a displacement current of 1 to 3 uA into the held node. Once `idle` reaches a rail, the tail devices leave saturation and disturb the bias lines as well. Longer windows did not settle, and a charge count over two pulse widths picked up the charge sharing of the idle node instead.

## Fix

- The current deck keeps both sides steering into vctrl, the state of the reset overlap, so vctrl takes UP less DN and `idle` carries no current.
- In the UP window the DN side opens both its switches (dn and dnb high), so `idle` is still quiet and vctrl takes UP alone. DN is UP less the difference.
- Opening the UP side the same way is not used, because `XMup` leaving saturation moves the PMOS gate that `XMn` shares, and DN took 100 ns to recover.
- The idle capacitor went from 0.5 pF to 2 pF, so single-sided pulses of acquisition move `idle` by under 0.1 V in 4 ns.

The deck now agrees with an operating point of the pump within 0.01% of mismatch at tt and 0.1% at ss_hot, and runs in about 1.3 s.
