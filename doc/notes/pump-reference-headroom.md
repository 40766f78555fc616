# Reference amplifier input range

## Failure

With the fine ladder at 0.194 VDD, the reference amplifier left a 21 mV error between the sensed tap and the ladder tap, and Ip came out 12% low at trim 8.

## Cause

The PMOS input pair sat at 0.19 V with its sources near 0.74 V, while its NMOS load held the drains at 0.65 to 0.69 V. The inputs had 0.09 V of Vsd and ran in triode, so the amplifier had little gain.

## Fix

The ladder moved to 0.35 V at fine code 0 (0.194 VDD). The inputs now span 0.33 to 0.44 V at the corners and keep about 0.27 V of Vsd. The reference drain stays below about 0.9 V at trim 15, which the PMOS reference and its cascode allow. The remaining systematic error is 3 mV.
