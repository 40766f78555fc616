# Falling-edge detector at the pump_en release

The loop deck releases `pump_en` so that the first compared reference rising edge comes about 1 ns before the feedback edge. `samdip_pfd` retimes the release to a reference falling edge, so the rising-edge detector is then half a cycle from its next event.

## Failure

Our first behavioural detector released both detectors on that falling edge. The falling-edge detector was still in reset when its own reference edge arrived, so it missed it, and the feedback falling edge 1 ns later started a DN pulse that ran until the next reference falling edge, about 9 ns.

In the behavioural loop (fast variant, tt) that one pulse took 900 fC off the filter. It moved the feedback edge by 70 ps before the first comparison, so the start error read 1067 ps in place of the planned 1000 ps, and it pushed the wrong way, because the reference was early.

## Fix

The dual-mode flip-flop samples `dual AND enable` on the reference rising edge. The falling-edge detector therefore starts on the rising edge after the release, half a cycle before its first event, exactly as it does when `dual` is raised in lock. With the fix the fast behavioural run starts at 996 ps.

The transistor `samdip_pfd` takes `dual AND enable_rise` into its dual flop in the same way, so the real block needs no change here. The loop bench prints `start_error_ps`, the phase error at the first compared edge, so a regression shows as a start far from 1000 ps.
