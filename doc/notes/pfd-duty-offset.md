# Far flag at a reference duty offset

In dual mode with a reference of duty other than 50%, the rising-edge and falling-edge pulses cannot both vanish. The loop settles where they cancel, so the rising-edge error sits half the duty offset from its own zero, on top of the static offset. `far` follows the rising-edge comparison, so a large enough duty offset keeps it high and acquisition never ends (design review, DR17).

## Case

The script drives a 44/56 reference (4.4 ns high) and a 50% feedback in dual mode with 10 fF on each output, as the other decks do. It measures the net UP less DN time over four cycles at feedback offsets of -450, -300 and -150 ps (feedback early), takes the zero by linear interpolation between the pair that changes sign, and runs a fourth deck at that offset to read `far` over the same cycles.

| Figure | Meaning |
|---|---|
| `duty44_offset_ps` | rising-edge error at the settled point, feedback late positive |
| `duty44_residual_ps` | net pump time left at that point over four cycles |
| `far_duty44` | 1 when `far` rose on any of those cycles |

The net time changes by 8 ps per ps of offset, four cycles of two detectors, and the zero lies at -300 ps plus the static offset. That is the known answer the case checks against. The pump's own current mismatch is not in this case, since the loads are capacitors.

## Result

From `benches/pfd_cases.sh` inside the pump bench (schematic, `signoff sim signoff/samdip.toml pump --samples 0`).

| Corner | `duty44_offset_ps` | `duty44_residual_ps` | `far_duty44` | `far` threshold |
|---|---|---|---|---|
| tt | -299.0 | -0.27 | 0 | about 430 ps |
| ff_cold | -299.3 | -0.11 | 0 | about 330 ps |

- A 44/56 reference leaves `far` low at both corners, with about 30 ps of margin at ff_cold. The -450 ps deck, close to a 41/59 reference, shows `far` high at tt.
- The case runs at every corner of the pump bench. ss_hot was not run here.
- The four decks take about 10 CPU seconds each.
