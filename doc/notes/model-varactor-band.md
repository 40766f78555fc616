# Varactors of the operating band in the model bench

The model bench took `cvar_f` from the oscillator bench's pushing deck, which steps vctrl from 0.84 to 0.86 V on the band nearest 3.2 GHz at 0.85 V (`centre_band`). The loop model, though, runs on the pump bench's band with that bench's tuning table, and the loop locks there at its 3.2 GHz control voltage. The centre band was not that band at either corner we ran (6 against 5 at tt, 9 against 8 at ff_cold), and 0.85 V lies 0.10 to 0.17 V above the lock point. Once the band table went out of the parameters, `cvar_f` was the only figure of the oscillator bench left, and its 48-run band sweep was the largest part of the bench's CPU outside the jitter sources.

## Decision

The characterisation measures the varactors itself, on the pump bench's `band_used` at its `tuning_lock_v`, with the loop bench's deck pair and script (`benches/loop/bands.sp` held and with a 20 mV step at 14 ns, 26 ns long, and `benches/loop/cvar.awk`).

- This is where the loop works, so the capacitance is the one the loop filter sees in tracking and in the lock cases.
- The loop bench measures its own settling run's capacitance the same way, on its own band at its own lock voltage, so both benches use one method, and `benches/loop/test_cvar.sh` already tests the script.
- A shorter deck (the pump bench's oscillator with its divider load, without the buffers and the divide-by-16) would save a little CPU, but it would need a probe on vctrl and a template of its own with its own checks. The pair costs 90 to 100 s of CPU a corner (figures below), against some 380 s for the oscillator bench.
- `tuning_lock_v` is the pump bench's 3.2 GHz point from its low and mid presets, which is known when that bench ends. The model's own lock point on the table differs from it by under 1 mV (0.6784 against 0.6780 V at tt, 0.7462 against 0.7467 V at ff_cold).

## Failure on the first run

The first version read each run's CPU from ngspice's "Total analysis time" line, which a batch run prints only on `rusage`, so the bench failed at ff_cold after both runs had ended. The generated decks now get `rusage tranpoints` after each transient, for the time points, and the CPU comes from bash's `time` around ngspice, as in the pump bench. The loop bench's template is unchanged.

## Figures

From `taskset -c 0,1 signoff sim signoff/samdip.toml model --corner C`, before at a1f1906 and after on this branch (schematic, extracted divider).

| Corner | Before: oscillator bench | After: varactor runs |
|---|---|---|
| tt | 0.7967 pF, band 6 at 0.85 V | 0.8630 pF, band 5 at 0.6784 V |
| ff_cold | 0.9272 pF, band 9 at 0.85 V | 0.9515 pF, band 8 at 0.7462 V |

The pair took 89.1 s of CPU at tt and 98.6 s at ff_cold, with 8,372 and 8,373 time points, on two cores shared with other runs. The larger capacitance raises `peaking_db` by 0.012 dB at tt and 0.005 dB at ff_cold (see the note on the model bench's CPU).
