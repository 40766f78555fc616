# Loop bench band search by bracketing

The loop bench now finds its band with the pump bench's bracketing, which both benches source from `benches/bracket.sh`. Bands 3 and 12 predict the crossing of 3.2 GHz, and the pair either side of it is measured and confirmed. The pick is that of the 16-band search as long as the frequency falls with the code, and the function fails when any two measured bands break that order.

## Failure

The first run of the changed bench (`taskset -c 2,3 signoff sim signoff/samdip.toml loop --corner tt`) wrote decks named `bands---file.sp`, `bands---from.sp` and so on, and kept starting new ones until it was stopped. The function held the measuring command in a local variable named `measure`. bash scopes locals dynamically, so the loop bench's `band_frequency`, called from inside it, read that local instead of the path of `samdip-measure`, and ran the band search again on each of its own arguments. The pump bench's `osc_freq` reads the same name and would have failed in the same way. It was not run with that version, and the unit test had missed the fault because its own measuring command reads no global of that name.

## Fix

Every variable of the function now begins with `bracket_`. `benches/test_bracket.sh` checks that a measuring command sees the caller's `measure`, `target`, `lower` and `code`, besides the known bands, the edge bands 0 and 15, and that a rising curve, a garbled or missing frequency, a failed measurement and a band measured twice all fail.
