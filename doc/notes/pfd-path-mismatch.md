# Reference and feedback path mismatch

The delay from the `ref` pin to `up` must match the delay from the `fb` pin to `dn` within 5 ps, since the difference moves the lock point directly.

## Failure

With the other input 1 ns away, the reference path was 4.6 ps slower than the feedback path at tt and 7.0 ps slower at ss_hot (window deck of `benches/pfd_cases.sh`, before the fix). The falling-edge detector showed 2.3 ps the same way.

The cause was the order of the stacked pfets in the two reset gates. In both gates the UP output of the rising detector drove the upper pfet, whose source sits at vdd, and the DN output drove the lower one, whose source floats between the two. When `up_rise_n` falls first, the upper pfet turns on against a fixed source and pulls the Miller charge of the inner node through its gate. When `dn_rise_n` falls first, the lower pfet sees a floating source and takes less charge. `up_rise_n` therefore carried more effective load in both gates.

## Fix

The falling reset gate now has the DN pair on top and the UP pair below, the reverse of the rising gate. `up_rise_n` and `dn_rise_n` each drive one upper and one lower pfet, of widths 2 and 1.5 µm. The falling-edge detector's own outputs now see the opposite order, which is why its small mismatch changed sign.

## Result

| Corner | path_mismatch_ps | path_mismatch_fall_ps |
|---|---|---|
| tt | 1.28 | -1.56 |
| ss_hot | 1.76 | -2.77 |
| ff_cold | 0.92 | -0.83 |

Six mismatch draws at tt spread the rising figure from -4.1 to +5.2 ps, so the random part is now larger than the systematic one.
