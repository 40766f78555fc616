# Pump operating point in the loop decks

## Failure

Every run of the loop bench on the transistor pump starts from an operating point: the pre-runs, the settling run, the ten-cycle run and the whole deck. The pump's reference resistor can settle there in a false state with its taps far outside the rails, as the pump note on false operating points describes, and the loop deck took no look at it. A false start would show only as a strange lock figure, or as none.

## Fix

The bench records `v(xtop.xcp.tap0)` in every run whose top holds the transistor pump, and stops with an error unless tap0 starts within 0.2 to 1.0 V. The check runs after each pre-run and each loop run, so the settling run, the ten-cycle run and the whole deck are all covered. The ten-cycle run pauses for its fit in place of a separate pre-run, so its one operating point is checked once. The behavioural tops under `bench/`, whose pump is a stand-in, have no taps and are not checked.

We kept the operating point rather than a power-up transient, because a power-up would add the bias start-up and the filter's charging to every run, and the ten-cycle run must start from the settled control voltage. In our runs tap0 started at 0.537 V at tt (trim 7), 0.654 V at ss_hot (trim 11) and 0.530 V at ff_cold (trim 6).
