# Detector hold without a reference edge

When the reference stops in tracking, the next feedback edge sets DN and nothing resets it (design review, DR18). The logic will lower `pump_en` from a watchdog clocked by the feedback, so the detector must go to reset on `pump_en` alone.

## Failure

`pump_en` reached the detectors only through the pump-enable flop, which runs on the reference falling edge. With the reference stopped, `hold_rise` and `hold_fall` kept their last values and a low `pump_en` changed nothing. The held-reference decks below, run on the previous netlist, read `hold_updn_low = 0, with DN low again only 42 to 47 ns after `pump_en` fell, once the reference had returned`.

## Fix

- An inverter makes `pump_en_b`, and `enable_rise` and `enable_fall` are now NOR gates of the flop outputs and `pump_en_b`. A low `pump_en` lifts both reset gates at once.
- The release is unchanged. `enable_rise` rises only after the flop has sampled `pump_en` high on a reference falling edge, and the dual flop still releases the falling-edge detector on the rising edge after that.
- The NOR pfets are stacked at 0.84 µm, since the release has half a cycle to spare. The `ref` and `fb` pins carry no new device.

The release is retimed only if the flop has seen one reference falling edge with `pump_en` low. If `pump_en` rose while the reference was still stopped, `enable_rise` would rise at once. The logic must therefore raise `pump_en` only after the reference has returned, which the restart of acquisition does.

## Bench cases

- `hold_high` and `hold_low` hold the reference high after its rising edge at 42 ns, or low after its falling edge at 47 ns, with the feedback running 1 ns late in dual mode. The feedback edge at 53 ns sets DN, and `pump_en` falls at 60.3 ns. UP and DN must be low within 1 ns and stay low over six feedback cycles. The reference returns at 102 or 107 ns and `pump_en` rises at 124.5 ns, 2.5 ns before a reference falling edge. `enable_rise` must wait for that edge, the first pulse must be UP from the next rising edge with DN 1 ns behind, and `enable_fall` must rise on that rising edge.
- The script fails when DN was not high before `pump_en` fell.
- The release deck's check of the hold moved with the design. `pump_en` falls 6.5 ns before a reference falling edge there, and both enables must now fall within 0.5 ns of it.

## Result

From `benches/pfd_cases.sh` inside the pump bench (schematic, runs `signoff sim signoff/samdip.toml pump --samples 0` at tt and ff_cold).

| Figure | tt | ff_cold |
|---|---|---|
| `hold_updn_low` | 1 | 1 |
| `hold_delay_ps` (pump_en to DN low, worse of the two decks) | 557.8 | 425.5 |
| `hold_release_ok` | 1 | 1 |

- Every earlier figure of the script is unchanged at tt and ff_cold, to the printed digit.
- The pump bench at tt gave a static phase of 24.46 ps against 24.20 ps before, the spur -84.08 against -84.02 dBc and `pump_gain_g` 1.1980 against 1.1979. The three static offsets moved by 0.22 to 0.28 ps, within the search's own residual of up to 1.06 ps.
- ss_hot was not run.
- The two new decks take about 21 CPU seconds each.
