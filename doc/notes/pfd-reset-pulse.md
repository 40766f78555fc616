# Reset pulse of the detector

The reset pulse is the least UP/DN overlap in lock. It must stay within 150 to 300 ps at every corner (design review, DR3), so the whole spread of a gate-delay loop has to fit into a factor of two.

## Failure

The first sizing gave 173 ps on the rising-edge detector and 107 ps on the falling-edge one at tt, from a scratch lock bench at zero offset. Two things caused it.

- The rising reset gate also clocks the `far` flop, so it carried four more gates than the falling one and was slower. One shared width could not serve both gates.
- The OR stage was weak. The output rose 173 ps after the detector flop fired but fell 72 ps after the flop was reset. Overlap at the outputs is the reset loop less that difference, so a slow rise ate 100 ps of the pulse.

With the output stage strengthened and the two gates sized apart, the pulse was 204 and 199 ps at tt, but 168 and 162 ps at ff_cold and 262 ps at ss_hot. That is a ratio of 1.6 to 1.8 between the slow and the fast corner, and a 50 ps static offset took the fast end down to 148.5 ps.

## Fix

- The rising and falling reset gates have their own pfet widths (2 and 1.5 µm).
- Each reset gate drives its flops through a `res_xhigh_po` of 0.35 × 0.7 µm. The resistor's sheet corner and its temperature drift pull in opposite directions at ss_hot and at ff_cold, so that part of the delay barely moves, and the ratio over the corners fell to about 1.66.
- The length of that resistor sets the pulse. We moved it from 1.2 to 0.7 µm once the output stage was resized for the complement skew, which had lengthened the pulse by 20 ps.

## Result

From `benches/pfd_cases.sh` at a 50 ps offset, and from the lock deck at zero offset:

| Corner | 50 ps offset | Zero offset |
|---|---|---|
| tt | 206.2 ps | 215.1 ps |
| ss_hot | 267.1 ps | 283.8 ps |
| ff_cold | 164.4 ps | 170.0 ps |

The margins are 14 ps at the fast end and 16 ps at the slow end. The crossings stay inside as well (172 ps at ff, -40 °C with res/cap high, and 258 ps at ss, 105 °C with res/cap low).
