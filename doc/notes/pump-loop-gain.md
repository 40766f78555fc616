# Pump current and the detector-pump gain

The loop gain is K = g·Ip·R1·Kvco/N, where g is the detector-pump gain near lock, the slope of net charge per cycle against the phase offset over Ip. The pump bench measures g at 1.19 to 1.27 over the corners. KCAL cannot see g, so it sets the trim as if g were 1.

## Failure

With Ip = 100 uA at trim 8, the first model bench at tt (`signoff sim signoff/samdip.toml model --corner tt`, schematic characterisation, model) gave a tracking bandwidth of 3.04 MHz against the specification's 3 MHz. Band 6 and trim 8 were chosen, Kvco at the lock point was 162 MHz/V, and K was 13.4e6/s against the plan's 10.3e6/s.

## Fix

The target of the trim is now set for the nominal g. Rather than move the count target of KCAL, which would push the trim off the middle of its range and leave the fast end (Kvco 220 MHz/V at 1.89 V) without a code, the reference resistors of `samdip_cp` are longer by 1.21. Ip at trim 8 falls from 100 to about 83 uA, every trim step keeps its ratio of 1.065, and KCAL still picks trim 8 at Kvco 150 MHz/V and 1.8 V. The static phase is set by timing and matching, not by the size of Ip, and the spur falls with Ip.
