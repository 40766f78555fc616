# Detector bench checks

`benches/pfd_cases.sh` runs thirteen short decks and derives its figures inside ngspice with `meas` and vector counts. Three of its checks were wrong at first.

## Dual switching glitch

The first version took the expected pulse pattern from the detector's own `enable_fall` at each falling edge. A scratch copy with `dual` driving the falling detector directly, with no retiming, then passed with 0 glitches, because its expectation moved with the fault. The deck now takes the expectation from the `dual` pin at the rising edge before each falling edge, and accepts either pattern only when `dual` moved within 0.2 ns of that edge. The four switching instants are placed on a rising edge, just after and just before a falling edge, and 0.4 ns after a rising edge. The unretimed copy now shows 4 glitches and a 26 ps reset, and the design shows none.

## Operating point

With the supply at its full value from the start, the operating point at ff_cold reported that dynamic gmin stepping failed before true gmin stepping converged. Every deck now ramps the supply from 0 V in 1 ns, which makes the operating point trivial, and the script fails on any log line with "failed" or "singular".

## Power-up hold

`pumpen_release_ok` first read 0 at tt. The check asked for quiet outputs from the first reference falling edge on. But the falling-edge detector is held only from the next rising edge, when the dual flop has seen `enable_rise` low, and before that it kept what the supply ramp left in it. That is the intended half-cycle order, so the quiet window now starts after the second rising edge and the releases moved 10 ns later.

## Guards

A case that fails to set itself up would read as a pass, so the script also fails when the lock decks checked fewer than 29 and 4 edge windows, or when the rising detector pumped less than 10 ns in a 180 degree case. It also fails when DN was not set before `pump_en` fell in a held-reference deck, and when the net pump time of the duty decks does not change sign.
